Lilkeep idle supply current of the periphery shared by all bits

* Supplies, one for each block so that each share is read apart
Vdd_decoder vdd_decoder 0 {vdd}
Vdd_sense vdd_sense 0 {vdd}
Vdd_ctrl vdd_ctrl 0 {vdd}

* Row decoder with the address and both enables low
Xdecoder a_q0 a_q1 a_q2 a_q3 wen ren
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd_decoder 0 lk_decoder

* Sense latches
* Each RBL is held high by its precharge with PRE_N low, as in idle. The precharge
* sits on the latch supply, and its own leakage is counted by the hold bench.
Vref vref_source 0 {0.65*vdd}
Rref vref_source vref 5k
XCvref vref 0 cap_cmim w=14u l=14u
Xpre0 pre_n rbl0 vdd_sense vdd_sense lk_precharge
Xsense0 rbl0 vref sae dout0 vdd_sense 0 lk_sense
Cdout0 dout0 0 10f
Xpre1 pre_n rbl1 vdd_sense vdd_sense lk_precharge
Xsense1 rbl1 vref sae dout1 vdd_sense 0 lk_sense
Cdout1 dout1 0 10f
Xpre2 pre_n rbl2 vdd_sense vdd_sense lk_precharge
Xsense2 rbl2 vref sae dout2 vdd_sense 0 lk_sense
Cdout2 dout2 0 10f
Xpre3 pre_n rbl3 vdd_sense vdd_sense lk_precharge
Xsense3 rbl3 vref sae dout3 vdd_sense 0 lk_sense
Cdout3 dout3 0 10f
Xpre4 pre_n rbl4 vdd_sense vdd_sense lk_precharge
Xsense4 rbl4 vref sae dout4 vdd_sense 0 lk_sense
Cdout4 dout4 0 10f
Xpre5 pre_n rbl5 vdd_sense vdd_sense lk_precharge
Xsense5 rbl5 vref sae dout5 vdd_sense 0 lk_sense
Cdout5 dout5 0 10f
Xpre6 pre_n rbl6 vdd_sense vdd_sense lk_precharge
Xsense6 rbl6 vref sae dout6 vdd_sense 0 lk_sense
Cdout6 dout6 0 10f
Xpre7 pre_n rbl7 vdd_sense vdd_sense lk_precharge
Xsense7 rbl7 vref sae dout7 vdd_sense 0 lk_sense
Cdout7 dout7 0 10f
Xpre8 pre_n rbl8 vdd_sense vdd_sense lk_precharge
Xsense8 rbl8 vref sae dout8 vdd_sense 0 lk_sense
Cdout8 dout8 0 10f
Xpre9 pre_n rbl9 vdd_sense vdd_sense lk_precharge
Xsense9 rbl9 vref sae dout9 vdd_sense 0 lk_sense
Cdout9 dout9 0 10f
Xpre10 pre_n rbl10 vdd_sense vdd_sense lk_precharge
Xsense10 rbl10 vref sae dout10 vdd_sense 0 lk_sense
Cdout10 dout10 0 10f
Xpre11 pre_n rbl11 vdd_sense vdd_sense lk_precharge
Xsense11 rbl11 vref sae dout11 vdd_sense 0 lk_sense
Cdout11 dout11 0 10f
Xpre12 pre_n rbl12 vdd_sense vdd_sense lk_precharge
Xsense12 rbl12 vref sae dout12 vdd_sense 0 lk_sense
Cdout12 dout12 0 10f
Xpre13 pre_n rbl13 vdd_sense vdd_sense lk_precharge
Xsense13 rbl13 vref sae dout13 vdd_sense 0 lk_sense
Cdout13 dout13 0 10f
Xpre14 pre_n rbl14 vdd_sense vdd_sense lk_precharge
Xsense14 rbl14 vref sae dout14 vdd_sense 0 lk_sense
Cdout14 dout14 0 10f
Xpre15 pre_n rbl15 vdd_sense vdd_sense lk_precharge
Xsense15 rbl15 vref sae dout15 vdd_sense 0 lk_sense
Cdout15 dout15 0 10f

* Sequencer, reset and then idle with the clock stopped low
* The clock gives four edges after the release, so the sequencer leaves its reset.
Xctrl clk rst_n vddp_ok cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pre_n wen ren sae wde a_q0 a_q1 a_q2 a_q3 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 busy vdd_ctrl 0 lk_ctrl
Vrst rst_source 0 pwl(0 0 2n 0 2.05n {vdd})
Rrst rst_source rst_n 500
Vclk clk_source 0 pulse(0 {vdd} 3n 50p 50p 0.95n 2n 4)
Rclk clk_source clk 500
Rvddp_ok vddp_ok vdd_ctrl 500
Rcs cs 0 500
Rwe we 0 500
Ra0 a0 0 500
Ra1 a1 0 500
Ra2 a2 0 500
Ra3 a3 0 500
Rd0 d0 0 500
Rd1 d1 0 500
Rd2 d2 0 500
Rd3 d3 0 500
Rd4 d4 0 500
Rd5 d5 0 500
Rd6 d6 0 500
Rd7 d7 0 500
Rd8 d8 0 500
Rd9 d9 0 500
Rd10 d10 0 500
Rd11 d11 0 500
Rd12 d12 0 500
Rd13 d13 0 500
Rd14 d14 0 500
Rd15 d15 0 500

* Latches start set
.ic v(xsense0.q)={vdd} v(xsense0.qb)=0 v(xsense1.q)={vdd} v(xsense1.qb)=0 v(xsense2.q)={vdd} v(xsense2.qb)=0 v(xsense3.q)={vdd} v(xsense3.qb)=0 v(xsense4.q)={vdd} v(xsense4.qb)=0 v(xsense5.q)={vdd} v(xsense5.qb)=0 v(xsense6.q)={vdd} v(xsense6.qb)=0 v(xsense7.q)={vdd} v(xsense7.qb)=0
.ic v(xsense8.q)={vdd} v(xsense8.qb)=0 v(xsense9.q)={vdd} v(xsense9.qb)=0 v(xsense10.q)={vdd} v(xsense10.qb)=0 v(xsense11.q)={vdd} v(xsense11.qb)=0 v(xsense12.q)={vdd} v(xsense12.qb)=0 v(xsense13.q)={vdd} v(xsense13.qb)=0 v(xsense14.q)={vdd} v(xsense14.qb)=0 v(xsense15.q)={vdd} v(xsense15.qb)=0

.tran 10p 40n 0 100p

.control
save i(vdd_decoder) i(vdd_sense) i(vdd_ctrl)
run

* Average the second half, after reset and the .ic transient
meas tran decoder_a avg i(vdd_decoder) from=20n to=40n
meas tran sense_a avg i(vdd_sense) from=20n to=40n
meas tran ctrl_a avg i(vdd_ctrl) from=20n to=40n
let decoder = -decoder_a*1e9
let sense = -sense_a*1e9
let ctrl = -ctrl_a*1e9
let per_bit = (decoder + sense + ctrl)/256
echo "decoder_na = $&decoder"
echo "sense_na = $&sense"
echo "ctrl_na = $&ctrl"
echo "leak_na = $&per_bit"
.endc

.end

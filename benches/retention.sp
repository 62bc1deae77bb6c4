Lilkeep retention bench: wake from a collapsed VDDP and read the held word

.include $ROOT/circuits/lk_macro.spice

.param tclk=2n wake={2*tclk} word=15525

* Macro slice, DOUT loaded with 10 fF each
Xmacro clk rst_n sleep cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ busy vdd 0 lk_macro
Cdout0 dout0 0 10f
Cdout1 dout1 0 10f
Cdout2 dout2 0 10f
Cdout3 dout3 0 10f
Cdout4 dout4 0 10f
Cdout5 dout5 0 10f
Cdout6 dout6 0 10f
Cdout7 dout7 0 10f
Cdout8 dout8 0 10f
Cdout9 dout9 0 10f
Cdout10 dout10 0 10f
Cdout11 dout11 0 10f
Cdout12 dout12 0 10f
Cdout13 dout13 0 10f
Cdout14 dout14 0 10f
Cdout15 dout15 0 10f
Cbusy busy 0 10f

* Supply and reference
Vdd vdd 0 {vdd}
Vref vref_source 0 {0.65*vdd}
Rref vref_source vref 5k

* Clock, rising edges at tclk/2 + k tclk
Vclk clk_source 0 pulse(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
Rclk clk_source clk 500

* SLEEP falls on a falling clock edge, RST_N stays high
Vsleep sleep_source 0 pwl(0 {vdd} {wake} {vdd} {wake+50p} 0)
Rsleep sleep_source sleep 500
Rrst rst_n vdd 500

* A read of row 15 requested throughout
* The sequencer takes it at the first edge after BUSY falls, as a host that waits for BUSY would.
Rcs cs vdd 500
Rwe we 0 500
Ra0 a0 vdd 500
Ra1 a1 vdd 500
Ra2 a2 vdd 500
Ra3 a3 vdd 500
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

* Parameters carried into the output table
Vtclk_probe tclk_probe 0 {tclk}
Vword_probe word_probe 0 {word}

* Collapsed state
* VDDP, every RBL and the outputs of the sequencer and the firing gates start at 0. The
* rest of the VDDP domain follows in the operating point, since the header is off.
.ic v(xmacro.vddp)=0 v(xmacro.pre_n)=0 v(xmacro.sae)=0 v(xmacro.busy_ctrl)=0
.ic v(xmacro.ren_window)=0 v(xmacro.sae_window)=0 v(xmacro.ren_fire)=0
.ic v(xmacro.wen_ctrl)=0 v(xmacro.wde_ctrl)=0 v(xmacro.a_q_ctrl0)=0 v(xmacro.a_q_ctrl1)=0 v(xmacro.a_q_ctrl2)=0 v(xmacro.a_q_ctrl3)=0
.ic v(xmacro.d_q_ctrl0)=0 v(xmacro.d_q_ctrl1)=0 v(xmacro.d_q_ctrl2)=0 v(xmacro.d_q_ctrl3)=0 v(xmacro.d_q_ctrl4)=0 v(xmacro.d_q_ctrl5)=0 v(xmacro.d_q_ctrl6)=0 v(xmacro.d_q_ctrl7)=0 v(xmacro.d_q_ctrl8)=0 v(xmacro.d_q_ctrl9)=0 v(xmacro.d_q_ctrl10)=0 v(xmacro.d_q_ctrl11)=0 v(xmacro.d_q_ctrl12)=0 v(xmacro.d_q_ctrl13)=0 v(xmacro.d_q_ctrl14)=0 v(xmacro.d_q_ctrl15)=0
.ic v(xmacro.rbl0)=0 v(xmacro.rbl1)=0 v(xmacro.rbl2)=0 v(xmacro.rbl3)=0 v(xmacro.rbl4)=0 v(xmacro.rbl5)=0 v(xmacro.rbl6)=0 v(xmacro.rbl7)=0 v(xmacro.rbl8)=0 v(xmacro.rbl9)=0 v(xmacro.rbl10)=0 v(xmacro.rbl11)=0 v(xmacro.rbl12)=0 v(xmacro.rbl13)=0 v(xmacro.rbl14)=0 v(xmacro.rbl15)=0
.ic v(xmacro.xsense0.q)=0 v(xmacro.xsense0.qb)=0 v(xmacro.xsense1.q)=0 v(xmacro.xsense1.qb)=0 v(xmacro.xsense2.q)=0 v(xmacro.xsense2.qb)=0 v(xmacro.xsense3.q)=0 v(xmacro.xsense3.qb)=0 v(xmacro.xsense4.q)=0 v(xmacro.xsense4.qb)=0 v(xmacro.xsense5.q)=0 v(xmacro.xsense5.qb)=0 v(xmacro.xsense6.q)=0 v(xmacro.xsense6.qb)=0 v(xmacro.xsense7.q)=0 v(xmacro.xsense7.qb)=0
.ic v(xmacro.xsense8.q)=0 v(xmacro.xsense8.qb)=0 v(xmacro.xsense9.q)=0 v(xmacro.xsense9.qb)=0 v(xmacro.xsense10.q)=0 v(xmacro.xsense10.qb)=0 v(xmacro.xsense11.q)=0 v(xmacro.xsense11.qb)=0 v(xmacro.xsense12.q)=0 v(xmacro.xsense12.qb)=0 v(xmacro.xsense13.q)=0 v(xmacro.xsense13.qb)=0 v(xmacro.xsense14.q)=0 v(xmacro.xsense14.qb)=0 v(xmacro.xsense15.q)=0 v(xmacro.xsense15.qb)=0

* Held data: row 15 holds the word 0x3CA5 and every other full cell holds 0
* The tile inside the slice is reached by the names that its extraction gives its nodes
* (xr0c0_q1), since signoff renames the nodes of a tile placed in the deck itself only.
.ic v(xmacro.xr0c15.q1)=0 v(xmacro.xr0c15.q2)=0 v(xmacro.xr0c15.qn1)={vdd} v(xmacro.xr0c15.qn2)={vdd}
.ic v(xmacro.xr1c15.q1)=0 v(xmacro.xr1c15.q2)=0 v(xmacro.xr1c15.qn1)={vdd} v(xmacro.xr1c15.qn2)={vdd}
.ic v(xmacro.xr2c15.q1)=0 v(xmacro.xr2c15.q2)=0 v(xmacro.xr2c15.qn1)={vdd} v(xmacro.xr2c15.qn2)={vdd}
.ic v(xmacro.xr3c15.q1)=0 v(xmacro.xr3c15.q2)=0 v(xmacro.xr3c15.qn1)={vdd} v(xmacro.xr3c15.qn2)={vdd}
.ic v(xmacro.xr4c15.q1)=0 v(xmacro.xr4c15.q2)=0 v(xmacro.xr4c15.qn1)={vdd} v(xmacro.xr4c15.qn2)={vdd}
.ic v(xmacro.xr5c15.q1)=0 v(xmacro.xr5c15.q2)=0 v(xmacro.xr5c15.qn1)={vdd} v(xmacro.xr5c15.qn2)={vdd}
.ic v(xmacro.xr6c15.q1)=0 v(xmacro.xr6c15.q2)=0 v(xmacro.xr6c15.qn1)={vdd} v(xmacro.xr6c15.qn2)={vdd}
.ic v(xmacro.xr7c15.q1)=0 v(xmacro.xr7c15.q2)=0 v(xmacro.xr7c15.qn1)={vdd} v(xmacro.xr7c15.qn2)={vdd}
.ic v(xmacro.xr8c15.q1)=0 v(xmacro.xr8c15.q2)=0 v(xmacro.xr8c15.qn1)={vdd} v(xmacro.xr8c15.qn2)={vdd}
.ic v(xmacro.xr9c15.q1)=0 v(xmacro.xr9c15.q2)=0 v(xmacro.xr9c15.qn1)={vdd} v(xmacro.xr9c15.qn2)={vdd}
.ic v(xmacro.xr10c15.q1)=0 v(xmacro.xr10c15.q2)=0 v(xmacro.xr10c15.qn1)={vdd} v(xmacro.xr10c15.qn2)={vdd}
.ic v(xmacro.xr11c15.q1)=0 v(xmacro.xr11c15.q2)=0 v(xmacro.xr11c15.qn1)={vdd} v(xmacro.xr11c15.qn2)={vdd}
.ic v(xmacro.xtile.xr0c0_q1)=0 v(xmacro.xtile.xr0c0_q2)=0 v(xmacro.xtile.xr0c0_qn1)={vdd} v(xmacro.xtile.xr0c0_qn2)={vdd}
.ic v(xmacro.xtile.xr0c1_q1)=0 v(xmacro.xtile.xr0c1_q2)=0 v(xmacro.xtile.xr0c1_qn1)={vdd} v(xmacro.xtile.xr0c1_qn2)={vdd}
.ic v(xmacro.xtile.xr0c2_q1)=0 v(xmacro.xtile.xr0c2_q2)=0 v(xmacro.xtile.xr0c2_qn1)={vdd} v(xmacro.xtile.xr0c2_qn2)={vdd}
.ic v(xmacro.xtile.xr0c3_q1)=0 v(xmacro.xtile.xr0c3_q2)=0 v(xmacro.xtile.xr0c3_qn1)={vdd} v(xmacro.xtile.xr0c3_qn2)={vdd}
.ic v(xmacro.xtile.xr1c0_q1)=0 v(xmacro.xtile.xr1c0_q2)=0 v(xmacro.xtile.xr1c0_qn1)={vdd} v(xmacro.xtile.xr1c0_qn2)={vdd}
.ic v(xmacro.xtile.xr1c1_q1)=0 v(xmacro.xtile.xr1c1_q2)=0 v(xmacro.xtile.xr1c1_qn1)={vdd} v(xmacro.xtile.xr1c1_qn2)={vdd}
.ic v(xmacro.xtile.xr1c2_q1)=0 v(xmacro.xtile.xr1c2_q2)=0 v(xmacro.xtile.xr1c2_qn1)={vdd} v(xmacro.xtile.xr1c2_qn2)={vdd}
.ic v(xmacro.xtile.xr1c3_q1)=0 v(xmacro.xtile.xr1c3_q2)=0 v(xmacro.xtile.xr1c3_qn1)={vdd} v(xmacro.xtile.xr1c3_qn2)={vdd}
.ic v(xmacro.xtile.xr2c0_q1)=0 v(xmacro.xtile.xr2c0_q2)=0 v(xmacro.xtile.xr2c0_qn1)={vdd} v(xmacro.xtile.xr2c0_qn2)={vdd}
.ic v(xmacro.xtile.xr2c1_q1)=0 v(xmacro.xtile.xr2c1_q2)=0 v(xmacro.xtile.xr2c1_qn1)={vdd} v(xmacro.xtile.xr2c1_qn2)={vdd}
.ic v(xmacro.xtile.xr2c2_q1)=0 v(xmacro.xtile.xr2c2_q2)=0 v(xmacro.xtile.xr2c2_qn1)={vdd} v(xmacro.xtile.xr2c2_qn2)={vdd}
.ic v(xmacro.xtile.xr2c3_q1)=0 v(xmacro.xtile.xr2c3_q2)=0 v(xmacro.xtile.xr2c3_qn1)={vdd} v(xmacro.xtile.xr2c3_qn2)={vdd}
.ic v(xmacro.xtile.xr3c0_q1)={vdd} v(xmacro.xtile.xr3c0_q2)={vdd} v(xmacro.xtile.xr3c0_qn1)=0 v(xmacro.xtile.xr3c0_qn2)=0
.ic v(xmacro.xtile.xr3c1_q1)={vdd} v(xmacro.xtile.xr3c1_q2)={vdd} v(xmacro.xtile.xr3c1_qn1)=0 v(xmacro.xtile.xr3c1_qn2)=0
.ic v(xmacro.xtile.xr3c2_q1)=0 v(xmacro.xtile.xr3c2_q2)=0 v(xmacro.xtile.xr3c2_qn1)={vdd} v(xmacro.xtile.xr3c2_qn2)={vdd}
.ic v(xmacro.xtile.xr3c3_q1)=0 v(xmacro.xtile.xr3c3_q2)=0 v(xmacro.xtile.xr3c3_qn1)={vdd} v(xmacro.xtile.xr3c3_qn2)={vdd}
.ic v(xmacro.xr15c0.q1)={vdd} v(xmacro.xr15c0.q2)={vdd} v(xmacro.xr15c0.qn1)=0 v(xmacro.xr15c0.qn2)=0
.ic v(xmacro.xr15c1.q1)=0 v(xmacro.xr15c1.q2)=0 v(xmacro.xr15c1.qn1)={vdd} v(xmacro.xr15c1.qn2)={vdd}
.ic v(xmacro.xr15c2.q1)={vdd} v(xmacro.xr15c2.q2)={vdd} v(xmacro.xr15c2.qn1)=0 v(xmacro.xr15c2.qn2)=0
.ic v(xmacro.xr15c3.q1)=0 v(xmacro.xr15c3.q2)=0 v(xmacro.xr15c3.qn1)={vdd} v(xmacro.xr15c3.qn2)={vdd}
.ic v(xmacro.xr15c4.q1)=0 v(xmacro.xr15c4.q2)=0 v(xmacro.xr15c4.qn1)={vdd} v(xmacro.xr15c4.qn2)={vdd}
.ic v(xmacro.xr15c5.q1)={vdd} v(xmacro.xr15c5.q2)={vdd} v(xmacro.xr15c5.qn1)=0 v(xmacro.xr15c5.qn2)=0
.ic v(xmacro.xr15c6.q1)=0 v(xmacro.xr15c6.q2)=0 v(xmacro.xr15c6.qn1)={vdd} v(xmacro.xr15c6.qn2)={vdd}
.ic v(xmacro.xr15c7.q1)={vdd} v(xmacro.xr15c7.q2)={vdd} v(xmacro.xr15c7.qn1)=0 v(xmacro.xr15c7.qn2)=0
.ic v(xmacro.xr15c8.q1)=0 v(xmacro.xr15c8.q2)=0 v(xmacro.xr15c8.qn1)={vdd} v(xmacro.xr15c8.qn2)={vdd}
.ic v(xmacro.xr15c9.q1)=0 v(xmacro.xr15c9.q2)=0 v(xmacro.xr15c9.qn1)={vdd} v(xmacro.xr15c9.qn2)={vdd}
.ic v(xmacro.xr15c10.q1)={vdd} v(xmacro.xr15c10.q2)={vdd} v(xmacro.xr15c10.qn1)=0 v(xmacro.xr15c10.qn2)=0
.ic v(xmacro.xr15c11.q1)={vdd} v(xmacro.xr15c11.q2)={vdd} v(xmacro.xr15c11.qn1)=0 v(xmacro.xr15c11.qn2)=0

* Solver settings
* KLU and reltol 1e-3 cut the slice's CPU by more than half against reltol 1e-4. The
* operating point goes straight to gmin stepping (noopiter), since plain Newton steps never
* converge on the sequencer's flops.
* The bench only counts bits, so the time step follows a looser truncation error (trtol 40),
* which moved DOUT crossings by at most 40 ps against the default in a macro run at tt.
.option klu reltol=1e-3 trtol=40 noopiter
.tran 10p {wake+16*tclk} 0 100p

.control
set wr_singlescale
set wr_vecnames
save v(tclk_probe) v(word_probe) v(clk) v(sleep) v(busy) v(xmacro.vddp) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(xmacro.xsense0.set_n) v(xmacro.xsense0.reset_n) v(xmacro.xsense1.set_n) v(xmacro.xsense1.reset_n) v(xmacro.xsense2.set_n) v(xmacro.xsense2.reset_n) v(xmacro.xsense3.set_n) v(xmacro.xsense3.reset_n)
save v(xmacro.xsense4.set_n) v(xmacro.xsense4.reset_n) v(xmacro.xsense5.set_n) v(xmacro.xsense5.reset_n) v(xmacro.xsense6.set_n) v(xmacro.xsense6.reset_n) v(xmacro.xsense7.set_n) v(xmacro.xsense7.reset_n)
save v(xmacro.xsense8.set_n) v(xmacro.xsense8.reset_n) v(xmacro.xsense9.set_n) v(xmacro.xsense9.reset_n) v(xmacro.xsense10.set_n) v(xmacro.xsense10.reset_n) v(xmacro.xsense11.set_n) v(xmacro.xsense11.reset_n)
save v(xmacro.xsense12.set_n) v(xmacro.xsense12.reset_n) v(xmacro.xsense13.set_n) v(xmacro.xsense13.reset_n) v(xmacro.xsense14.set_n) v(xmacro.xsense14.reset_n) v(xmacro.xsense15.set_n) v(xmacro.xsense15.reset_n)
run
wrdata retention.txt v(tclk_probe) v(word_probe) v(clk) v(sleep) v(busy) v(xmacro.vddp) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xmacro.xsense0.set_n) v(xmacro.xsense0.reset_n) v(xmacro.xsense1.set_n) v(xmacro.xsense1.reset_n) v(xmacro.xsense2.set_n) v(xmacro.xsense2.reset_n) v(xmacro.xsense3.set_n) v(xmacro.xsense3.reset_n) v(xmacro.xsense4.set_n) v(xmacro.xsense4.reset_n) v(xmacro.xsense5.set_n) v(xmacro.xsense5.reset_n) v(xmacro.xsense6.set_n) v(xmacro.xsense6.reset_n) v(xmacro.xsense7.set_n) v(xmacro.xsense7.reset_n) v(xmacro.xsense8.set_n) v(xmacro.xsense8.reset_n) v(xmacro.xsense9.set_n) v(xmacro.xsense9.reset_n) v(xmacro.xsense10.set_n) v(xmacro.xsense10.reset_n) v(xmacro.xsense11.set_n) v(xmacro.xsense11.reset_n) v(xmacro.xsense12.set_n) v(xmacro.xsense12.reset_n) v(xmacro.xsense13.set_n) v(xmacro.xsense13.reset_n) v(xmacro.xsense14.set_n) v(xmacro.xsense14.reset_n) v(xmacro.xsense15.set_n) v(xmacro.xsense15.reset_n)
.endc

.end

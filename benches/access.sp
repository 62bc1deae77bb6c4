Lilkeep access bench: read access time and read energy

.include $ROOT/circuits/lk_macro.spice

.param tclk=2n duty=0.5
.param access={4*tclk} first_edge={4.5*tclk}

* Reads only, alternating between rows 0 and 15, with alternate=1
.param alternate=0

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

* Clock, rising edges at tclk/2 + k tclk, high for duty*tclk at half swing
Vclk clk_source 0 pulse(0 {vdd} {tclk/2} 50p 50p {duty*tclk-50p} {tclk})
Rclk clk_source clk 500

* SLEEP held low
Rsleep sleep 0 500

* Reset, released half a cycle after a rising edge
* The sequencer leaves reset two edges later and takes requests from the fourth, edge 0.
Vrst rst_source 0 pwl(0 0 {tclk} 0 {tclk+50p} {vdd})
Rrst rst_source rst_n 500

* Four accesses to row 15 back to back: write ones, read, write zeros, read
* Requests rise half a cycle ahead of the first edge 0, and every other input moves 1.5
* cycles ahead of its edge 0, whatever the duty cycle.
* With alternate=1, WE and D stay low and the address reads rows 0, 15, 0 and 15. It falls
* back to row 0 as CS falls, as the next read's address would, so that access 3's energy
* holds a full address change.
Vcs cs_source 0 pwl(0 0 {first_edge-0.5*tclk} 0 {first_edge-0.5*tclk+50p} {vdd} {first_edge+3*access+2.5*tclk} {vdd} {first_edge+3*access+2.5*tclk+50p} 0)
Rcs cs_source cs 500
Vwe we_source 0 pwl(0 0 {first_edge-0.5*tclk} 0 {first_edge-0.5*tclk+50p} {(1-alternate)*vdd}
+ {first_edge+2.5*tclk} {(1-alternate)*vdd} {first_edge+2.5*tclk+50p} 0 {first_edge+access+2.5*tclk} 0 {first_edge+access+2.5*tclk+50p} {(1-alternate)*vdd}
+ {first_edge+2*access+2.5*tclk} {(1-alternate)*vdd} {first_edge+2*access+2.5*tclk+50p} 0)
Rwe we_source we 500
Vrow row_source 0 pwl(0 0 {first_edge-0.5*tclk} 0 {first_edge-0.5*tclk+50p} {(1-alternate)*vdd}
+ {first_edge+2.5*tclk} {(1-alternate)*vdd} {first_edge+2.5*tclk+50p} {vdd} {first_edge+access+2.5*tclk} {vdd} {first_edge+access+2.5*tclk+50p} {(1-alternate)*vdd}
+ {first_edge+2*access+2.5*tclk} {(1-alternate)*vdd} {first_edge+2*access+2.5*tclk+50p} {vdd} {first_edge+3*access+2.5*tclk} {vdd} {first_edge+3*access+2.5*tclk+50p} {(1-alternate)*vdd})
Ra0 row_source a0 500
Ra1 row_source a1 500
Ra2 row_source a2 500
Ra3 row_source a3 500
Vdata data_source 0 pwl(0 0 {first_edge-0.5*tclk} 0 {first_edge-0.5*tclk+50p} {(1-alternate)*vdd} {first_edge+access+2.5*tclk} {(1-alternate)*vdd} {first_edge+access+2.5*tclk+50p} 0)
Rd0 data_source d0 500
Rd1 data_source d1 500
Rd2 data_source d2 500
Rd3 data_source d3 500
Rd4 data_source d4 500
Rd5 data_source d5 500
Rd6 data_source d6 500
Rd7 data_source d7 500
Rd8 data_source d8 500
Rd9 data_source d9 500
Rd10 data_source d10 500
Rd11 data_source d11 500
Rd12 data_source d12 500
Rd13 data_source d13 500
Rd14 data_source d14 500
Rd15 data_source d15 500

* Parameters carried into the output table
Vtclk_probe tclk_probe 0 {tclk}
Vfirst_edge_probe first_edge_probe 0 {first_edge}
Valternate_probe alternate_probe 0 {alternate}

* Start states: every full cell holds 0, so the read ports of the other rows leak from RBL
* With alternate=1, r0c15 holds 1, so row 0 reads all ones against the load columns' high RBL.
* The tile inside the slice is reached by the names that its extraction gives its nodes
* (xr0c0_q1), since signoff renames the nodes of a tile placed in the deck itself only.
.ic v(xmacro.xr0c15.q1)={alternate*vdd} v(xmacro.xr0c15.q2)={alternate*vdd} v(xmacro.xr0c15.qn1)={(1-alternate)*vdd} v(xmacro.xr0c15.qn2)={(1-alternate)*vdd}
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
.ic v(xmacro.xtile.xr3c0_q1)=0 v(xmacro.xtile.xr3c0_q2)=0 v(xmacro.xtile.xr3c0_qn1)={vdd} v(xmacro.xtile.xr3c0_qn2)={vdd}
.ic v(xmacro.xtile.xr3c1_q1)=0 v(xmacro.xtile.xr3c1_q2)=0 v(xmacro.xtile.xr3c1_qn1)={vdd} v(xmacro.xtile.xr3c1_qn2)={vdd}
.ic v(xmacro.xtile.xr3c2_q1)=0 v(xmacro.xtile.xr3c2_q2)=0 v(xmacro.xtile.xr3c2_qn1)={vdd} v(xmacro.xtile.xr3c2_qn2)={vdd}
.ic v(xmacro.xtile.xr3c3_q1)=0 v(xmacro.xtile.xr3c3_q2)=0 v(xmacro.xtile.xr3c3_qn1)={vdd} v(xmacro.xtile.xr3c3_qn2)={vdd}
.ic v(xmacro.xr15c0.q1)=0 v(xmacro.xr15c0.q2)=0 v(xmacro.xr15c0.qn1)={vdd} v(xmacro.xr15c0.qn2)={vdd}
.ic v(xmacro.xr15c1.q1)=0 v(xmacro.xr15c1.q2)=0 v(xmacro.xr15c1.qn1)={vdd} v(xmacro.xr15c1.qn2)={vdd}
.ic v(xmacro.xr15c2.q1)=0 v(xmacro.xr15c2.q2)=0 v(xmacro.xr15c2.qn1)={vdd} v(xmacro.xr15c2.qn2)={vdd}
.ic v(xmacro.xr15c3.q1)=0 v(xmacro.xr15c3.q2)=0 v(xmacro.xr15c3.qn1)={vdd} v(xmacro.xr15c3.qn2)={vdd}
.ic v(xmacro.xr15c4.q1)=0 v(xmacro.xr15c4.q2)=0 v(xmacro.xr15c4.qn1)={vdd} v(xmacro.xr15c4.qn2)={vdd}
.ic v(xmacro.xr15c5.q1)=0 v(xmacro.xr15c5.q2)=0 v(xmacro.xr15c5.qn1)={vdd} v(xmacro.xr15c5.qn2)={vdd}
.ic v(xmacro.xr15c6.q1)=0 v(xmacro.xr15c6.q2)=0 v(xmacro.xr15c6.qn1)={vdd} v(xmacro.xr15c6.qn2)={vdd}
.ic v(xmacro.xr15c7.q1)=0 v(xmacro.xr15c7.q2)=0 v(xmacro.xr15c7.qn1)={vdd} v(xmacro.xr15c7.qn2)={vdd}
.ic v(xmacro.xr15c8.q1)=0 v(xmacro.xr15c8.q2)=0 v(xmacro.xr15c8.qn1)={vdd} v(xmacro.xr15c8.qn2)={vdd}
.ic v(xmacro.xr15c9.q1)=0 v(xmacro.xr15c9.q2)=0 v(xmacro.xr15c9.qn1)={vdd} v(xmacro.xr15c9.qn2)={vdd}
.ic v(xmacro.xr15c10.q1)=0 v(xmacro.xr15c10.q2)=0 v(xmacro.xr15c10.qn1)={vdd} v(xmacro.xr15c10.qn2)={vdd}
.ic v(xmacro.xr15c11.q1)=0 v(xmacro.xr15c11.q2)=0 v(xmacro.xr15c11.qn1)={vdd} v(xmacro.xr15c11.qn2)={vdd}

* Sense latches start at 0, the inverse of the first read
.ic v(xmacro.xsense0.q)=0 v(xmacro.xsense0.qb)={vdd} v(dout0)=0
.ic v(xmacro.xsense1.q)=0 v(xmacro.xsense1.qb)={vdd} v(dout1)=0
.ic v(xmacro.xsense2.q)=0 v(xmacro.xsense2.qb)={vdd} v(dout2)=0
.ic v(xmacro.xsense3.q)=0 v(xmacro.xsense3.qb)={vdd} v(dout3)=0
.ic v(xmacro.xsense4.q)=0 v(xmacro.xsense4.qb)={vdd} v(dout4)=0
.ic v(xmacro.xsense5.q)=0 v(xmacro.xsense5.qb)={vdd} v(dout5)=0
.ic v(xmacro.xsense6.q)=0 v(xmacro.xsense6.qb)={vdd} v(dout6)=0
.ic v(xmacro.xsense7.q)=0 v(xmacro.xsense7.qb)={vdd} v(dout7)=0
.ic v(xmacro.xsense8.q)=0 v(xmacro.xsense8.qb)={vdd} v(dout8)=0
.ic v(xmacro.xsense9.q)=0 v(xmacro.xsense9.qb)={vdd} v(dout9)=0
.ic v(xmacro.xsense10.q)=0 v(xmacro.xsense10.qb)={vdd} v(dout10)=0
.ic v(xmacro.xsense11.q)=0 v(xmacro.xsense11.qb)={vdd} v(dout11)=0
.ic v(xmacro.xsense12.q)=0 v(xmacro.xsense12.qb)={vdd} v(dout12)=0
.ic v(xmacro.xsense13.q)=0 v(xmacro.xsense13.qb)={vdd} v(dout13)=0
.ic v(xmacro.xsense14.q)=0 v(xmacro.xsense14.qb)={vdd} v(dout14)=0
.ic v(xmacro.xsense15.q)=0 v(xmacro.xsense15.qb)={vdd} v(dout15)=0

* Solver settings
* KLU and reltol 1e-3 cut the slice's CPU by more than half against reltol 1e-4. The
* operating point goes straight to gmin stepping (noopiter), since plain Newton steps never
* converge on the sequencer's flops.
* trtol 20 moved DOUT crossings by at most 11 ps against the default in a macro run at tt,
* made before the clamps were added.
* The default trtol of 7. With 20, a read at tt with a clock of 60% duty stopped with a time
* step too small at VDDP, and chgtol 1e-15 let it through at a fifth more CPU than trtol 7.
.option klu reltol=1e-3 noopiter
* The run stops a quarter cycle after access 3's energy window. SAE falls before that edge
* at every corner, about 0.2 ns ahead of it at ss_cold.
.tran 10p {first_edge+4*access+0.25*tclk} 0 100p

.control
set wr_singlescale
set wr_vecnames
save v(tclk_probe) v(first_edge_probe) v(alternate_probe) v(clk) i(vdd) v(xmacro.vddp) v(xmacro.sae) v(xmacro.rwl0) v(xmacro.rwl15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(xmacro.xsense0.set_n) v(xmacro.xsense0.reset_n) v(xmacro.xsense0.q) v(xmacro.xsense0.qb) v(xmacro.xsense1.set_n) v(xmacro.xsense1.reset_n) v(xmacro.xsense1.q) v(xmacro.xsense1.qb)
save v(xmacro.xsense2.set_n) v(xmacro.xsense2.reset_n) v(xmacro.xsense2.q) v(xmacro.xsense2.qb) v(xmacro.xsense3.set_n) v(xmacro.xsense3.reset_n) v(xmacro.xsense3.q) v(xmacro.xsense3.qb)
save v(xmacro.xsense4.set_n) v(xmacro.xsense4.reset_n) v(xmacro.xsense4.q) v(xmacro.xsense4.qb) v(xmacro.xsense5.set_n) v(xmacro.xsense5.reset_n) v(xmacro.xsense5.q) v(xmacro.xsense5.qb)
save v(xmacro.xsense6.set_n) v(xmacro.xsense6.reset_n) v(xmacro.xsense6.q) v(xmacro.xsense6.qb) v(xmacro.xsense7.set_n) v(xmacro.xsense7.reset_n) v(xmacro.xsense7.q) v(xmacro.xsense7.qb)
save v(xmacro.xsense8.set_n) v(xmacro.xsense8.reset_n) v(xmacro.xsense8.q) v(xmacro.xsense8.qb) v(xmacro.xsense9.set_n) v(xmacro.xsense9.reset_n) v(xmacro.xsense9.q) v(xmacro.xsense9.qb)
save v(xmacro.xsense10.set_n) v(xmacro.xsense10.reset_n) v(xmacro.xsense10.q) v(xmacro.xsense10.qb) v(xmacro.xsense11.set_n) v(xmacro.xsense11.reset_n) v(xmacro.xsense11.q) v(xmacro.xsense11.qb)
save v(xmacro.xsense12.set_n) v(xmacro.xsense12.reset_n) v(xmacro.xsense12.q) v(xmacro.xsense12.qb) v(xmacro.xsense13.set_n) v(xmacro.xsense13.reset_n) v(xmacro.xsense13.q) v(xmacro.xsense13.qb)
save v(xmacro.xsense14.set_n) v(xmacro.xsense14.reset_n) v(xmacro.xsense14.q) v(xmacro.xsense14.qb) v(xmacro.xsense15.set_n) v(xmacro.xsense15.reset_n) v(xmacro.xsense15.q) v(xmacro.xsense15.qb)
run
wrdata access.txt v(tclk_probe) v(first_edge_probe) v(alternate_probe) v(clk) i(vdd) v(xmacro.vddp) v(xmacro.sae) v(xmacro.rwl0) v(xmacro.rwl15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xmacro.xsense0.set_n) v(xmacro.xsense0.reset_n) v(xmacro.xsense0.q) v(xmacro.xsense0.qb) v(xmacro.xsense1.set_n) v(xmacro.xsense1.reset_n) v(xmacro.xsense1.q) v(xmacro.xsense1.qb) v(xmacro.xsense2.set_n) v(xmacro.xsense2.reset_n) v(xmacro.xsense2.q) v(xmacro.xsense2.qb) v(xmacro.xsense3.set_n) v(xmacro.xsense3.reset_n) v(xmacro.xsense3.q) v(xmacro.xsense3.qb) v(xmacro.xsense4.set_n) v(xmacro.xsense4.reset_n) v(xmacro.xsense4.q) v(xmacro.xsense4.qb) v(xmacro.xsense5.set_n) v(xmacro.xsense5.reset_n) v(xmacro.xsense5.q) v(xmacro.xsense5.qb) v(xmacro.xsense6.set_n) v(xmacro.xsense6.reset_n) v(xmacro.xsense6.q) v(xmacro.xsense6.qb) v(xmacro.xsense7.set_n) v(xmacro.xsense7.reset_n) v(xmacro.xsense7.q) v(xmacro.xsense7.qb) v(xmacro.xsense8.set_n) v(xmacro.xsense8.reset_n) v(xmacro.xsense8.q) v(xmacro.xsense8.qb) v(xmacro.xsense9.set_n) v(xmacro.xsense9.reset_n) v(xmacro.xsense9.q) v(xmacro.xsense9.qb) v(xmacro.xsense10.set_n) v(xmacro.xsense10.reset_n) v(xmacro.xsense10.q) v(xmacro.xsense10.qb) v(xmacro.xsense11.set_n) v(xmacro.xsense11.reset_n) v(xmacro.xsense11.q) v(xmacro.xsense11.qb) v(xmacro.xsense12.set_n) v(xmacro.xsense12.reset_n) v(xmacro.xsense12.q) v(xmacro.xsense12.qb) v(xmacro.xsense13.set_n) v(xmacro.xsense13.reset_n) v(xmacro.xsense13.q) v(xmacro.xsense13.qb) v(xmacro.xsense14.set_n) v(xmacro.xsense14.reset_n) v(xmacro.xsense14.q) v(xmacro.xsense14.qb) v(xmacro.xsense15.set_n) v(xmacro.xsense15.reset_n) v(xmacro.xsense15.q) v(xmacro.xsense15.qb)
.endc

.end

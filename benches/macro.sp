Lilkeep macro bench: checkerboard written to every row and read back

.include $ROOT/circuits/lk_macro.spice

.param tclk=2n pattern=0
.param access={4*tclk} first_edge={4.5*tclk}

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

* SLEEP held low
Rsleep sleep 0 500

* Reset, released on a falling clock edge
* The sequencer leaves reset two edges later and takes requests from the fourth, edge 0.
Vrst rst_source 0 pwl(0 0 {tclk} 0 {tclk+50p} {vdd})
Rrst rst_source rst_n 500

* Requests back to back: 16 writes of rows 0 to 15, then 16 reads of rows 0 to 15
* Requests rise on the falling clock edge ahead of the first edge 0, and every other input
* moves on the falling edge 1.5 cycles ahead of its edge 0.
Vcs cs_source 0 pwl(0 0 {first_edge-0.5*tclk} 0 {first_edge-0.5*tclk+50p} {vdd} {first_edge+31*access+2.5*tclk} {vdd} {first_edge+31*access+2.5*tclk+50p} 0)
Rcs cs_source cs 500
Vwe we_source 0 pwl(0 0 {first_edge-0.5*tclk} 0 {first_edge-0.5*tclk+50p} {vdd} {first_edge+15*access+2.5*tclk} {vdd} {first_edge+15*access+2.5*tclk+50p} 0)
Rwe we_source we 500

* Row address counts up once an access
Va0 a0_source 0 pulse(0 {vdd} {first_edge+1*access-1.5*tclk} 50p 50p {1*access-50p} {2*access})
Ra0 a0_source a0 500
Va1 a1_source 0 pulse(0 {vdd} {first_edge+2*access-1.5*tclk} 50p 50p {2*access-50p} {4*access})
Ra1 a1_source a1 500
Va2 a2_source 0 pulse(0 {vdd} {first_edge+4*access-1.5*tclk} 50p 50p {4*access-50p} {8*access})
Ra2 a2_source a2 500
Va3 a3_source 0 pulse(0 {vdd} {first_edge+8*access-1.5*tclk} 50p 50p {8*access-50p} {16*access})
Ra3 a3_source a3 500

* Checkerboard data: even bits follow A0 and odd bits its inverse, swapped for pattern 1
Vdeven deven_source 0 pulse({vdd*pattern} {vdd*(1-pattern)} {first_edge+access-1.5*tclk} 50p 50p {access-50p} {2*access})
Vdodd dodd_source 0 pulse({vdd*(1-pattern)} {vdd*pattern} {first_edge+access-1.5*tclk} 50p 50p {access-50p} {2*access})
Rd0 deven_source d0 500
Rd1 dodd_source d1 500
Rd2 deven_source d2 500
Rd3 dodd_source d3 500
Rd4 deven_source d4 500
Rd5 dodd_source d5 500
Rd6 deven_source d6 500
Rd7 dodd_source d7 500
Rd8 deven_source d8 500
Rd9 dodd_source d9 500
Rd10 deven_source d10 500
Rd11 dodd_source d11 500
Rd12 deven_source d12 500
Rd13 dodd_source d13 500
Rd14 deven_source d14 500
Rd15 dodd_source d15 500

* Parameters carried into the output table
Vtclk_probe tclk_probe 0 {tclk}
Vfirst_edge_probe first_edge_probe 0 {first_edge}
Vpattern_probe pattern_probe 0 {pattern}

* Start states: every cell holds the inverse of what it will be written
* The tile inside the slice is reached by the names that its extraction gives its nodes
* (xr0c0_q1), since signoff renames the nodes of a tile placed in the deck itself only.
* Full cells are column 15 of every row, columns 12 to 15 of rows 12 to 15 in the tile, and every
* column of row 15.
.ic v(xmacro.xr0c15.q1)={vdd*pattern} v(xmacro.xr0c15.q2)={vdd*pattern} v(xmacro.xr0c15.qn1)={vdd*(1-pattern)} v(xmacro.xr0c15.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr1c15.q1)={vdd*(1-pattern)} v(xmacro.xr1c15.q2)={vdd*(1-pattern)} v(xmacro.xr1c15.qn1)={vdd*pattern} v(xmacro.xr1c15.qn2)={vdd*pattern}
.ic v(xmacro.xr2c15.q1)={vdd*pattern} v(xmacro.xr2c15.q2)={vdd*pattern} v(xmacro.xr2c15.qn1)={vdd*(1-pattern)} v(xmacro.xr2c15.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr3c15.q1)={vdd*(1-pattern)} v(xmacro.xr3c15.q2)={vdd*(1-pattern)} v(xmacro.xr3c15.qn1)={vdd*pattern} v(xmacro.xr3c15.qn2)={vdd*pattern}
.ic v(xmacro.xr4c15.q1)={vdd*pattern} v(xmacro.xr4c15.q2)={vdd*pattern} v(xmacro.xr4c15.qn1)={vdd*(1-pattern)} v(xmacro.xr4c15.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr5c15.q1)={vdd*(1-pattern)} v(xmacro.xr5c15.q2)={vdd*(1-pattern)} v(xmacro.xr5c15.qn1)={vdd*pattern} v(xmacro.xr5c15.qn2)={vdd*pattern}
.ic v(xmacro.xr6c15.q1)={vdd*pattern} v(xmacro.xr6c15.q2)={vdd*pattern} v(xmacro.xr6c15.qn1)={vdd*(1-pattern)} v(xmacro.xr6c15.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr7c15.q1)={vdd*(1-pattern)} v(xmacro.xr7c15.q2)={vdd*(1-pattern)} v(xmacro.xr7c15.qn1)={vdd*pattern} v(xmacro.xr7c15.qn2)={vdd*pattern}
.ic v(xmacro.xr8c15.q1)={vdd*pattern} v(xmacro.xr8c15.q2)={vdd*pattern} v(xmacro.xr8c15.qn1)={vdd*(1-pattern)} v(xmacro.xr8c15.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr9c15.q1)={vdd*(1-pattern)} v(xmacro.xr9c15.q2)={vdd*(1-pattern)} v(xmacro.xr9c15.qn1)={vdd*pattern} v(xmacro.xr9c15.qn2)={vdd*pattern}
.ic v(xmacro.xr10c15.q1)={vdd*pattern} v(xmacro.xr10c15.q2)={vdd*pattern} v(xmacro.xr10c15.qn1)={vdd*(1-pattern)} v(xmacro.xr10c15.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr11c15.q1)={vdd*(1-pattern)} v(xmacro.xr11c15.q2)={vdd*(1-pattern)} v(xmacro.xr11c15.qn1)={vdd*pattern} v(xmacro.xr11c15.qn2)={vdd*pattern}
.ic v(xmacro.xtile.xr0c0_q1)={vdd*(1-pattern)} v(xmacro.xtile.xr0c0_q2)={vdd*(1-pattern)} v(xmacro.xtile.xr0c0_qn1)={vdd*pattern} v(xmacro.xtile.xr0c0_qn2)={vdd*pattern}
.ic v(xmacro.xtile.xr0c1_q1)={vdd*pattern} v(xmacro.xtile.xr0c1_q2)={vdd*pattern} v(xmacro.xtile.xr0c1_qn1)={vdd*(1-pattern)} v(xmacro.xtile.xr0c1_qn2)={vdd*(1-pattern)}
.ic v(xmacro.xtile.xr0c2_q1)={vdd*(1-pattern)} v(xmacro.xtile.xr0c2_q2)={vdd*(1-pattern)} v(xmacro.xtile.xr0c2_qn1)={vdd*pattern} v(xmacro.xtile.xr0c2_qn2)={vdd*pattern}
.ic v(xmacro.xtile.xr0c3_q1)={vdd*pattern} v(xmacro.xtile.xr0c3_q2)={vdd*pattern} v(xmacro.xtile.xr0c3_qn1)={vdd*(1-pattern)} v(xmacro.xtile.xr0c3_qn2)={vdd*(1-pattern)}
.ic v(xmacro.xtile.xr1c0_q1)={vdd*pattern} v(xmacro.xtile.xr1c0_q2)={vdd*pattern} v(xmacro.xtile.xr1c0_qn1)={vdd*(1-pattern)} v(xmacro.xtile.xr1c0_qn2)={vdd*(1-pattern)}
.ic v(xmacro.xtile.xr1c1_q1)={vdd*(1-pattern)} v(xmacro.xtile.xr1c1_q2)={vdd*(1-pattern)} v(xmacro.xtile.xr1c1_qn1)={vdd*pattern} v(xmacro.xtile.xr1c1_qn2)={vdd*pattern}
.ic v(xmacro.xtile.xr1c2_q1)={vdd*pattern} v(xmacro.xtile.xr1c2_q2)={vdd*pattern} v(xmacro.xtile.xr1c2_qn1)={vdd*(1-pattern)} v(xmacro.xtile.xr1c2_qn2)={vdd*(1-pattern)}
.ic v(xmacro.xtile.xr1c3_q1)={vdd*(1-pattern)} v(xmacro.xtile.xr1c3_q2)={vdd*(1-pattern)} v(xmacro.xtile.xr1c3_qn1)={vdd*pattern} v(xmacro.xtile.xr1c3_qn2)={vdd*pattern}
.ic v(xmacro.xtile.xr2c0_q1)={vdd*(1-pattern)} v(xmacro.xtile.xr2c0_q2)={vdd*(1-pattern)} v(xmacro.xtile.xr2c0_qn1)={vdd*pattern} v(xmacro.xtile.xr2c0_qn2)={vdd*pattern}
.ic v(xmacro.xtile.xr2c1_q1)={vdd*pattern} v(xmacro.xtile.xr2c1_q2)={vdd*pattern} v(xmacro.xtile.xr2c1_qn1)={vdd*(1-pattern)} v(xmacro.xtile.xr2c1_qn2)={vdd*(1-pattern)}
.ic v(xmacro.xtile.xr2c2_q1)={vdd*(1-pattern)} v(xmacro.xtile.xr2c2_q2)={vdd*(1-pattern)} v(xmacro.xtile.xr2c2_qn1)={vdd*pattern} v(xmacro.xtile.xr2c2_qn2)={vdd*pattern}
.ic v(xmacro.xtile.xr2c3_q1)={vdd*pattern} v(xmacro.xtile.xr2c3_q2)={vdd*pattern} v(xmacro.xtile.xr2c3_qn1)={vdd*(1-pattern)} v(xmacro.xtile.xr2c3_qn2)={vdd*(1-pattern)}
.ic v(xmacro.xtile.xr3c0_q1)={vdd*pattern} v(xmacro.xtile.xr3c0_q2)={vdd*pattern} v(xmacro.xtile.xr3c0_qn1)={vdd*(1-pattern)} v(xmacro.xtile.xr3c0_qn2)={vdd*(1-pattern)}
.ic v(xmacro.xtile.xr3c1_q1)={vdd*(1-pattern)} v(xmacro.xtile.xr3c1_q2)={vdd*(1-pattern)} v(xmacro.xtile.xr3c1_qn1)={vdd*pattern} v(xmacro.xtile.xr3c1_qn2)={vdd*pattern}
.ic v(xmacro.xtile.xr3c2_q1)={vdd*pattern} v(xmacro.xtile.xr3c2_q2)={vdd*pattern} v(xmacro.xtile.xr3c2_qn1)={vdd*(1-pattern)} v(xmacro.xtile.xr3c2_qn2)={vdd*(1-pattern)}
.ic v(xmacro.xtile.xr3c3_q1)={vdd*(1-pattern)} v(xmacro.xtile.xr3c3_q2)={vdd*(1-pattern)} v(xmacro.xtile.xr3c3_qn1)={vdd*pattern} v(xmacro.xtile.xr3c3_qn2)={vdd*pattern}
.ic v(xmacro.xr15c0.q1)={vdd*pattern} v(xmacro.xr15c0.q2)={vdd*pattern} v(xmacro.xr15c0.qn1)={vdd*(1-pattern)} v(xmacro.xr15c0.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr15c1.q1)={vdd*(1-pattern)} v(xmacro.xr15c1.q2)={vdd*(1-pattern)} v(xmacro.xr15c1.qn1)={vdd*pattern} v(xmacro.xr15c1.qn2)={vdd*pattern}
.ic v(xmacro.xr15c2.q1)={vdd*pattern} v(xmacro.xr15c2.q2)={vdd*pattern} v(xmacro.xr15c2.qn1)={vdd*(1-pattern)} v(xmacro.xr15c2.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr15c3.q1)={vdd*(1-pattern)} v(xmacro.xr15c3.q2)={vdd*(1-pattern)} v(xmacro.xr15c3.qn1)={vdd*pattern} v(xmacro.xr15c3.qn2)={vdd*pattern}
.ic v(xmacro.xr15c4.q1)={vdd*pattern} v(xmacro.xr15c4.q2)={vdd*pattern} v(xmacro.xr15c4.qn1)={vdd*(1-pattern)} v(xmacro.xr15c4.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr15c5.q1)={vdd*(1-pattern)} v(xmacro.xr15c5.q2)={vdd*(1-pattern)} v(xmacro.xr15c5.qn1)={vdd*pattern} v(xmacro.xr15c5.qn2)={vdd*pattern}
.ic v(xmacro.xr15c6.q1)={vdd*pattern} v(xmacro.xr15c6.q2)={vdd*pattern} v(xmacro.xr15c6.qn1)={vdd*(1-pattern)} v(xmacro.xr15c6.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr15c7.q1)={vdd*(1-pattern)} v(xmacro.xr15c7.q2)={vdd*(1-pattern)} v(xmacro.xr15c7.qn1)={vdd*pattern} v(xmacro.xr15c7.qn2)={vdd*pattern}
.ic v(xmacro.xr15c8.q1)={vdd*pattern} v(xmacro.xr15c8.q2)={vdd*pattern} v(xmacro.xr15c8.qn1)={vdd*(1-pattern)} v(xmacro.xr15c8.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr15c9.q1)={vdd*(1-pattern)} v(xmacro.xr15c9.q2)={vdd*(1-pattern)} v(xmacro.xr15c9.qn1)={vdd*pattern} v(xmacro.xr15c9.qn2)={vdd*pattern}
.ic v(xmacro.xr15c10.q1)={vdd*pattern} v(xmacro.xr15c10.q2)={vdd*pattern} v(xmacro.xr15c10.qn1)={vdd*(1-pattern)} v(xmacro.xr15c10.qn2)={vdd*(1-pattern)}
.ic v(xmacro.xr15c11.q1)={vdd*(1-pattern)} v(xmacro.xr15c11.q2)={vdd*(1-pattern)} v(xmacro.xr15c11.qn1)={vdd*pattern} v(xmacro.xr15c11.qn2)={vdd*pattern}

* Sense latches start set to the inverse of row 0, so the first read moves every bit
.ic v(xmacro.xsense0.q)={vdd*(1-pattern)} v(xmacro.xsense0.qb)={vdd*pattern} v(dout0)={vdd*(1-pattern)}
.ic v(xmacro.xsense1.q)={vdd*pattern} v(xmacro.xsense1.qb)={vdd*(1-pattern)} v(dout1)={vdd*pattern}
.ic v(xmacro.xsense2.q)={vdd*(1-pattern)} v(xmacro.xsense2.qb)={vdd*pattern} v(dout2)={vdd*(1-pattern)}
.ic v(xmacro.xsense3.q)={vdd*pattern} v(xmacro.xsense3.qb)={vdd*(1-pattern)} v(dout3)={vdd*pattern}
.ic v(xmacro.xsense4.q)={vdd*(1-pattern)} v(xmacro.xsense4.qb)={vdd*pattern} v(dout4)={vdd*(1-pattern)}
.ic v(xmacro.xsense5.q)={vdd*pattern} v(xmacro.xsense5.qb)={vdd*(1-pattern)} v(dout5)={vdd*pattern}
.ic v(xmacro.xsense6.q)={vdd*(1-pattern)} v(xmacro.xsense6.qb)={vdd*pattern} v(dout6)={vdd*(1-pattern)}
.ic v(xmacro.xsense7.q)={vdd*pattern} v(xmacro.xsense7.qb)={vdd*(1-pattern)} v(dout7)={vdd*pattern}
.ic v(xmacro.xsense8.q)={vdd*(1-pattern)} v(xmacro.xsense8.qb)={vdd*pattern} v(dout8)={vdd*(1-pattern)}
.ic v(xmacro.xsense9.q)={vdd*pattern} v(xmacro.xsense9.qb)={vdd*(1-pattern)} v(dout9)={vdd*pattern}
.ic v(xmacro.xsense10.q)={vdd*(1-pattern)} v(xmacro.xsense10.qb)={vdd*pattern} v(dout10)={vdd*(1-pattern)}
.ic v(xmacro.xsense11.q)={vdd*pattern} v(xmacro.xsense11.qb)={vdd*(1-pattern)} v(dout11)={vdd*pattern}
.ic v(xmacro.xsense12.q)={vdd*(1-pattern)} v(xmacro.xsense12.qb)={vdd*pattern} v(dout12)={vdd*(1-pattern)}
.ic v(xmacro.xsense13.q)={vdd*pattern} v(xmacro.xsense13.qb)={vdd*(1-pattern)} v(dout13)={vdd*pattern}
.ic v(xmacro.xsense14.q)={vdd*(1-pattern)} v(xmacro.xsense14.qb)={vdd*pattern} v(dout14)={vdd*(1-pattern)}
.ic v(xmacro.xsense15.q)={vdd*pattern} v(xmacro.xsense15.qb)={vdd*(1-pattern)} v(dout15)={vdd*pattern}

* Solver settings
* KLU and reltol 1e-3 cut the slice's CPU by more than half against reltol 1e-4. The
* operating point goes straight to gmin stepping (noopiter), since plain Newton steps never
* converge on the sequencer's flops.
* The default trtol of 7, and reltol 5e-4. Runs stop with a time step too small at VDDP at
* points that move with any change of the netlist: trtol 40 and 20 stopped both patterns at
* tt, and reltol 1e-3 stopped pattern 0 at tt at 262.7 ns, where 5e-4 got through at about a
* sixth more CPU and chgtol 1e-15 at about four fifths more.
.option klu reltol=5e-4 noopiter
.tran 10p {first_edge+32*access+2*tclk} 0 100p

.control
set wr_singlescale
set wr_vecnames
save v(tclk_probe) v(first_edge_probe) v(pattern_probe) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(xmacro.xsense0.set_n) v(xmacro.xsense0.reset_n) v(xmacro.xsense1.set_n) v(xmacro.xsense1.reset_n) v(xmacro.xsense2.set_n) v(xmacro.xsense2.reset_n) v(xmacro.xsense3.set_n) v(xmacro.xsense3.reset_n)
save v(xmacro.xsense4.set_n) v(xmacro.xsense4.reset_n) v(xmacro.xsense5.set_n) v(xmacro.xsense5.reset_n) v(xmacro.xsense6.set_n) v(xmacro.xsense6.reset_n) v(xmacro.xsense7.set_n) v(xmacro.xsense7.reset_n)
save v(xmacro.xsense8.set_n) v(xmacro.xsense8.reset_n) v(xmacro.xsense9.set_n) v(xmacro.xsense9.reset_n) v(xmacro.xsense10.set_n) v(xmacro.xsense10.reset_n) v(xmacro.xsense11.set_n) v(xmacro.xsense11.reset_n)
save v(xmacro.xsense12.set_n) v(xmacro.xsense12.reset_n) v(xmacro.xsense13.set_n) v(xmacro.xsense13.reset_n) v(xmacro.xsense14.set_n) v(xmacro.xsense14.reset_n) v(xmacro.xsense15.set_n) v(xmacro.xsense15.reset_n)
run
wrdata macro.txt v(tclk_probe) v(first_edge_probe) v(pattern_probe) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xmacro.xsense0.set_n) v(xmacro.xsense0.reset_n) v(xmacro.xsense1.set_n) v(xmacro.xsense1.reset_n) v(xmacro.xsense2.set_n) v(xmacro.xsense2.reset_n) v(xmacro.xsense3.set_n) v(xmacro.xsense3.reset_n) v(xmacro.xsense4.set_n) v(xmacro.xsense4.reset_n) v(xmacro.xsense5.set_n) v(xmacro.xsense5.reset_n) v(xmacro.xsense6.set_n) v(xmacro.xsense6.reset_n) v(xmacro.xsense7.set_n) v(xmacro.xsense7.reset_n) v(xmacro.xsense8.set_n) v(xmacro.xsense8.reset_n) v(xmacro.xsense9.set_n) v(xmacro.xsense9.reset_n) v(xmacro.xsense10.set_n) v(xmacro.xsense10.reset_n) v(xmacro.xsense11.set_n) v(xmacro.xsense11.reset_n) v(xmacro.xsense12.set_n) v(xmacro.xsense12.reset_n) v(xmacro.xsense13.set_n) v(xmacro.xsense13.reset_n) v(xmacro.xsense14.set_n) v(xmacro.xsense14.reset_n) v(xmacro.xsense15.set_n) v(xmacro.xsense15.reset_n)
.endc

.end

Lilkeep hold leakage of an idle column

.include $ROOT/circuits/lk_column.spice

* Supplies
* Each column and its drivers have their own sources, so the split can be read.
Vzero vdd_zero 0 {vdd}
Vzero_driver vdd_zero_driver 0 {vdd}
Vone vdd_one 0 {vdd}
Vone_driver vdd_one_driver 0 {vdd}

* Column holding 0 with its write drivers
Xzero zero_wwl0 zero_wwl1 zero_wwl2 zero_wwl3 zero_wwl4 zero_wwl5 zero_wwl6 zero_wwl7 zero_wwl8 zero_wwl9 zero_wwl10 zero_wwl11 zero_wwl12 zero_wwl13 zero_wwl14 zero_wwl15 zero_rwl0 zero_rwl1 zero_rwl2 zero_rwl3 zero_rwl4 zero_rwl5 zero_rwl6 zero_rwl7 zero_rwl8 zero_rwl9 zero_rwl10 zero_rwl11 zero_rwl12 zero_rwl13 zero_rwl14 zero_rwl15 zero_bl0 zero_bl1 zero_bl2 zero_bl3 zero_blb0 zero_blb1 zero_blb2 zero_blb3 zero_rbl0 zero_rbl1 zero_rbl2 zero_rbl3 zero_pre_n vdd_zero vdd_zero 0 lk_column
Xzero_driver0 zero_d0 zero_wde zero_bl0 zero_blb0 vdd_zero_driver 0 lk_write_driver
Xzero_driver1 zero_d1 zero_wde zero_bl1 zero_blb1 vdd_zero_driver 0 lk_write_driver
Xzero_driver2 zero_d2 zero_wde zero_bl2 zero_blb2 vdd_zero_driver 0 lk_write_driver
Xzero_driver3 zero_d3 zero_wde zero_bl3 zero_blb3 vdd_zero_driver 0 lk_write_driver

* Column holding 1 with its write drivers
Xone one_wwl0 one_wwl1 one_wwl2 one_wwl3 one_wwl4 one_wwl5 one_wwl6 one_wwl7 one_wwl8 one_wwl9 one_wwl10 one_wwl11 one_wwl12 one_wwl13 one_wwl14 one_wwl15 one_rwl0 one_rwl1 one_rwl2 one_rwl3 one_rwl4 one_rwl5 one_rwl6 one_rwl7 one_rwl8 one_rwl9 one_rwl10 one_rwl11 one_rwl12 one_rwl13 one_rwl14 one_rwl15 one_bl0 one_bl1 one_bl2 one_bl3 one_blb0 one_blb1 one_blb2 one_blb3 one_rbl0 one_rbl1 one_rbl2 one_rbl3 one_pre_n vdd_one vdd_one 0 lk_column
Xone_driver0 one_d0 one_wde one_bl0 one_blb0 vdd_one_driver 0 lk_write_driver
Xone_driver1 one_d1 one_wde one_bl1 one_blb1 vdd_one_driver 0 lk_write_driver
Xone_driver2 one_d2 one_wde one_bl2 one_blb2 vdd_one_driver 0 lk_write_driver
Xone_driver3 one_d3 one_wde one_bl3 one_blb3 vdd_one_driver 0 lk_write_driver

* Idle inputs of the column holding 0
* Word lines, precharge and write enable low, data low
Rzero_wwl0 zero_wwl0 0 500
Rzero_wwl1 zero_wwl1 0 500
Rzero_wwl2 zero_wwl2 0 500
Rzero_wwl3 zero_wwl3 0 500
Rzero_wwl4 zero_wwl4 0 500
Rzero_wwl5 zero_wwl5 0 500
Rzero_wwl6 zero_wwl6 0 500
Rzero_wwl7 zero_wwl7 0 500
Rzero_wwl8 zero_wwl8 0 500
Rzero_wwl9 zero_wwl9 0 500
Rzero_wwl10 zero_wwl10 0 500
Rzero_wwl11 zero_wwl11 0 500
Rzero_wwl12 zero_wwl12 0 500
Rzero_wwl13 zero_wwl13 0 500
Rzero_wwl14 zero_wwl14 0 500
Rzero_wwl15 zero_wwl15 0 500
Rzero_rwl0 zero_rwl0 0 500
Rzero_rwl1 zero_rwl1 0 500
Rzero_rwl2 zero_rwl2 0 500
Rzero_rwl3 zero_rwl3 0 500
Rzero_rwl4 zero_rwl4 0 500
Rzero_rwl5 zero_rwl5 0 500
Rzero_rwl6 zero_rwl6 0 500
Rzero_rwl7 zero_rwl7 0 500
Rzero_rwl8 zero_rwl8 0 500
Rzero_rwl9 zero_rwl9 0 500
Rzero_rwl10 zero_rwl10 0 500
Rzero_rwl11 zero_rwl11 0 500
Rzero_rwl12 zero_rwl12 0 500
Rzero_rwl13 zero_rwl13 0 500
Rzero_rwl14 zero_rwl14 0 500
Rzero_rwl15 zero_rwl15 0 500
Rzero_pre_n zero_pre_n 0 500
Rzero_wde zero_wde 0 500
Rzero_d0 zero_d0 0 500
Rzero_d1 zero_d1 0 500
Rzero_d2 zero_d2 0 500
Rzero_d3 zero_d3 0 500

* Idle inputs of the column holding 1
* Data high, so both driver states are covered
Rone_wwl0 one_wwl0 0 500
Rone_wwl1 one_wwl1 0 500
Rone_wwl2 one_wwl2 0 500
Rone_wwl3 one_wwl3 0 500
Rone_wwl4 one_wwl4 0 500
Rone_wwl5 one_wwl5 0 500
Rone_wwl6 one_wwl6 0 500
Rone_wwl7 one_wwl7 0 500
Rone_wwl8 one_wwl8 0 500
Rone_wwl9 one_wwl9 0 500
Rone_wwl10 one_wwl10 0 500
Rone_wwl11 one_wwl11 0 500
Rone_wwl12 one_wwl12 0 500
Rone_wwl13 one_wwl13 0 500
Rone_wwl14 one_wwl14 0 500
Rone_wwl15 one_wwl15 0 500
Rone_rwl0 one_rwl0 0 500
Rone_rwl1 one_rwl1 0 500
Rone_rwl2 one_rwl2 0 500
Rone_rwl3 one_rwl3 0 500
Rone_rwl4 one_rwl4 0 500
Rone_rwl5 one_rwl5 0 500
Rone_rwl6 one_rwl6 0 500
Rone_rwl7 one_rwl7 0 500
Rone_rwl8 one_rwl8 0 500
Rone_rwl9 one_rwl9 0 500
Rone_rwl10 one_rwl10 0 500
Rone_rwl11 one_rwl11 0 500
Rone_rwl12 one_rwl12 0 500
Rone_rwl13 one_rwl13 0 500
Rone_rwl14 one_rwl14 0 500
Rone_rwl15 one_rwl15 0 500
Rone_pre_n one_pre_n 0 500
Rone_wde one_wde 0 500
Rone_d0 one_d0 vdd_one_driver 500
Rone_d1 one_d1 vdd_one_driver 500
Rone_d2 one_d2 vdd_one_driver 500
Rone_d3 one_d3 vdd_one_driver 500

* Start states
.ic v(xzero.xtile0.xr0c0.q1)=0 v(xzero.xtile0.xr0c0.q2)=0 v(xzero.xtile0.xr0c0.qn1)={vdd} v(xzero.xtile0.xr0c0.qn2)={vdd}
.ic v(xzero.xtile0.xr0c1.q1)=0 v(xzero.xtile0.xr0c1.q2)=0 v(xzero.xtile0.xr0c1.qn1)={vdd} v(xzero.xtile0.xr0c1.qn2)={vdd}
.ic v(xzero.xtile0.xr0c2.q1)=0 v(xzero.xtile0.xr0c2.q2)=0 v(xzero.xtile0.xr0c2.qn1)={vdd} v(xzero.xtile0.xr0c2.qn2)={vdd}
.ic v(xzero.xtile0.xr0c3.q1)=0 v(xzero.xtile0.xr0c3.q2)=0 v(xzero.xtile0.xr0c3.qn1)={vdd} v(xzero.xtile0.xr0c3.qn2)={vdd}
.ic v(xzero.xtile0.xr1c0.q1)=0 v(xzero.xtile0.xr1c0.q2)=0 v(xzero.xtile0.xr1c0.qn1)={vdd} v(xzero.xtile0.xr1c0.qn2)={vdd}
.ic v(xzero.xtile0.xr1c1.q1)=0 v(xzero.xtile0.xr1c1.q2)=0 v(xzero.xtile0.xr1c1.qn1)={vdd} v(xzero.xtile0.xr1c1.qn2)={vdd}
.ic v(xzero.xtile0.xr1c2.q1)=0 v(xzero.xtile0.xr1c2.q2)=0 v(xzero.xtile0.xr1c2.qn1)={vdd} v(xzero.xtile0.xr1c2.qn2)={vdd}
.ic v(xzero.xtile0.xr1c3.q1)=0 v(xzero.xtile0.xr1c3.q2)=0 v(xzero.xtile0.xr1c3.qn1)={vdd} v(xzero.xtile0.xr1c3.qn2)={vdd}
.ic v(xzero.xtile0.xr2c0.q1)=0 v(xzero.xtile0.xr2c0.q2)=0 v(xzero.xtile0.xr2c0.qn1)={vdd} v(xzero.xtile0.xr2c0.qn2)={vdd}
.ic v(xzero.xtile0.xr2c1.q1)=0 v(xzero.xtile0.xr2c1.q2)=0 v(xzero.xtile0.xr2c1.qn1)={vdd} v(xzero.xtile0.xr2c1.qn2)={vdd}
.ic v(xzero.xtile0.xr2c2.q1)=0 v(xzero.xtile0.xr2c2.q2)=0 v(xzero.xtile0.xr2c2.qn1)={vdd} v(xzero.xtile0.xr2c2.qn2)={vdd}
.ic v(xzero.xtile0.xr2c3.q1)=0 v(xzero.xtile0.xr2c3.q2)=0 v(xzero.xtile0.xr2c3.qn1)={vdd} v(xzero.xtile0.xr2c3.qn2)={vdd}
.ic v(xzero.xtile0.xr3c0.q1)=0 v(xzero.xtile0.xr3c0.q2)=0 v(xzero.xtile0.xr3c0.qn1)={vdd} v(xzero.xtile0.xr3c0.qn2)={vdd}
.ic v(xzero.xtile0.xr3c1.q1)=0 v(xzero.xtile0.xr3c1.q2)=0 v(xzero.xtile0.xr3c1.qn1)={vdd} v(xzero.xtile0.xr3c1.qn2)={vdd}
.ic v(xzero.xtile0.xr3c2.q1)=0 v(xzero.xtile0.xr3c2.q2)=0 v(xzero.xtile0.xr3c2.qn1)={vdd} v(xzero.xtile0.xr3c2.qn2)={vdd}
.ic v(xzero.xtile0.xr3c3.q1)=0 v(xzero.xtile0.xr3c3.q2)=0 v(xzero.xtile0.xr3c3.qn1)={vdd} v(xzero.xtile0.xr3c3.qn2)={vdd}
.ic v(xzero.xtile1.xr0c0.q1)=0 v(xzero.xtile1.xr0c0.q2)=0 v(xzero.xtile1.xr0c0.qn1)={vdd} v(xzero.xtile1.xr0c0.qn2)={vdd}
.ic v(xzero.xtile1.xr0c1.q1)=0 v(xzero.xtile1.xr0c1.q2)=0 v(xzero.xtile1.xr0c1.qn1)={vdd} v(xzero.xtile1.xr0c1.qn2)={vdd}
.ic v(xzero.xtile1.xr0c2.q1)=0 v(xzero.xtile1.xr0c2.q2)=0 v(xzero.xtile1.xr0c2.qn1)={vdd} v(xzero.xtile1.xr0c2.qn2)={vdd}
.ic v(xzero.xtile1.xr0c3.q1)=0 v(xzero.xtile1.xr0c3.q2)=0 v(xzero.xtile1.xr0c3.qn1)={vdd} v(xzero.xtile1.xr0c3.qn2)={vdd}
.ic v(xzero.xtile1.xr1c0.q1)=0 v(xzero.xtile1.xr1c0.q2)=0 v(xzero.xtile1.xr1c0.qn1)={vdd} v(xzero.xtile1.xr1c0.qn2)={vdd}
.ic v(xzero.xtile1.xr1c1.q1)=0 v(xzero.xtile1.xr1c1.q2)=0 v(xzero.xtile1.xr1c1.qn1)={vdd} v(xzero.xtile1.xr1c1.qn2)={vdd}
.ic v(xzero.xtile1.xr1c2.q1)=0 v(xzero.xtile1.xr1c2.q2)=0 v(xzero.xtile1.xr1c2.qn1)={vdd} v(xzero.xtile1.xr1c2.qn2)={vdd}
.ic v(xzero.xtile1.xr1c3.q1)=0 v(xzero.xtile1.xr1c3.q2)=0 v(xzero.xtile1.xr1c3.qn1)={vdd} v(xzero.xtile1.xr1c3.qn2)={vdd}
.ic v(xzero.xtile1.xr2c0.q1)=0 v(xzero.xtile1.xr2c0.q2)=0 v(xzero.xtile1.xr2c0.qn1)={vdd} v(xzero.xtile1.xr2c0.qn2)={vdd}
.ic v(xzero.xtile1.xr2c1.q1)=0 v(xzero.xtile1.xr2c1.q2)=0 v(xzero.xtile1.xr2c1.qn1)={vdd} v(xzero.xtile1.xr2c1.qn2)={vdd}
.ic v(xzero.xtile1.xr2c2.q1)=0 v(xzero.xtile1.xr2c2.q2)=0 v(xzero.xtile1.xr2c2.qn1)={vdd} v(xzero.xtile1.xr2c2.qn2)={vdd}
.ic v(xzero.xtile1.xr2c3.q1)=0 v(xzero.xtile1.xr2c3.q2)=0 v(xzero.xtile1.xr2c3.qn1)={vdd} v(xzero.xtile1.xr2c3.qn2)={vdd}
.ic v(xzero.xtile1.xr3c0.q1)=0 v(xzero.xtile1.xr3c0.q2)=0 v(xzero.xtile1.xr3c0.qn1)={vdd} v(xzero.xtile1.xr3c0.qn2)={vdd}
.ic v(xzero.xtile1.xr3c1.q1)=0 v(xzero.xtile1.xr3c1.q2)=0 v(xzero.xtile1.xr3c1.qn1)={vdd} v(xzero.xtile1.xr3c1.qn2)={vdd}
.ic v(xzero.xtile1.xr3c2.q1)=0 v(xzero.xtile1.xr3c2.q2)=0 v(xzero.xtile1.xr3c2.qn1)={vdd} v(xzero.xtile1.xr3c2.qn2)={vdd}
.ic v(xzero.xtile1.xr3c3.q1)=0 v(xzero.xtile1.xr3c3.q2)=0 v(xzero.xtile1.xr3c3.qn1)={vdd} v(xzero.xtile1.xr3c3.qn2)={vdd}
.ic v(xzero.xtile2.xr0c0.q1)=0 v(xzero.xtile2.xr0c0.q2)=0 v(xzero.xtile2.xr0c0.qn1)={vdd} v(xzero.xtile2.xr0c0.qn2)={vdd}
.ic v(xzero.xtile2.xr0c1.q1)=0 v(xzero.xtile2.xr0c1.q2)=0 v(xzero.xtile2.xr0c1.qn1)={vdd} v(xzero.xtile2.xr0c1.qn2)={vdd}
.ic v(xzero.xtile2.xr0c2.q1)=0 v(xzero.xtile2.xr0c2.q2)=0 v(xzero.xtile2.xr0c2.qn1)={vdd} v(xzero.xtile2.xr0c2.qn2)={vdd}
.ic v(xzero.xtile2.xr0c3.q1)=0 v(xzero.xtile2.xr0c3.q2)=0 v(xzero.xtile2.xr0c3.qn1)={vdd} v(xzero.xtile2.xr0c3.qn2)={vdd}
.ic v(xzero.xtile2.xr1c0.q1)=0 v(xzero.xtile2.xr1c0.q2)=0 v(xzero.xtile2.xr1c0.qn1)={vdd} v(xzero.xtile2.xr1c0.qn2)={vdd}
.ic v(xzero.xtile2.xr1c1.q1)=0 v(xzero.xtile2.xr1c1.q2)=0 v(xzero.xtile2.xr1c1.qn1)={vdd} v(xzero.xtile2.xr1c1.qn2)={vdd}
.ic v(xzero.xtile2.xr1c2.q1)=0 v(xzero.xtile2.xr1c2.q2)=0 v(xzero.xtile2.xr1c2.qn1)={vdd} v(xzero.xtile2.xr1c2.qn2)={vdd}
.ic v(xzero.xtile2.xr1c3.q1)=0 v(xzero.xtile2.xr1c3.q2)=0 v(xzero.xtile2.xr1c3.qn1)={vdd} v(xzero.xtile2.xr1c3.qn2)={vdd}
.ic v(xzero.xtile2.xr2c0.q1)=0 v(xzero.xtile2.xr2c0.q2)=0 v(xzero.xtile2.xr2c0.qn1)={vdd} v(xzero.xtile2.xr2c0.qn2)={vdd}
.ic v(xzero.xtile2.xr2c1.q1)=0 v(xzero.xtile2.xr2c1.q2)=0 v(xzero.xtile2.xr2c1.qn1)={vdd} v(xzero.xtile2.xr2c1.qn2)={vdd}
.ic v(xzero.xtile2.xr2c2.q1)=0 v(xzero.xtile2.xr2c2.q2)=0 v(xzero.xtile2.xr2c2.qn1)={vdd} v(xzero.xtile2.xr2c2.qn2)={vdd}
.ic v(xzero.xtile2.xr2c3.q1)=0 v(xzero.xtile2.xr2c3.q2)=0 v(xzero.xtile2.xr2c3.qn1)={vdd} v(xzero.xtile2.xr2c3.qn2)={vdd}
.ic v(xzero.xtile2.xr3c0.q1)=0 v(xzero.xtile2.xr3c0.q2)=0 v(xzero.xtile2.xr3c0.qn1)={vdd} v(xzero.xtile2.xr3c0.qn2)={vdd}
.ic v(xzero.xtile2.xr3c1.q1)=0 v(xzero.xtile2.xr3c1.q2)=0 v(xzero.xtile2.xr3c1.qn1)={vdd} v(xzero.xtile2.xr3c1.qn2)={vdd}
.ic v(xzero.xtile2.xr3c2.q1)=0 v(xzero.xtile2.xr3c2.q2)=0 v(xzero.xtile2.xr3c2.qn1)={vdd} v(xzero.xtile2.xr3c2.qn2)={vdd}
.ic v(xzero.xtile2.xr3c3.q1)=0 v(xzero.xtile2.xr3c3.q2)=0 v(xzero.xtile2.xr3c3.qn1)={vdd} v(xzero.xtile2.xr3c3.qn2)={vdd}
.ic v(xzero.xtile3.xr0c0.q1)=0 v(xzero.xtile3.xr0c0.q2)=0 v(xzero.xtile3.xr0c0.qn1)={vdd} v(xzero.xtile3.xr0c0.qn2)={vdd}
.ic v(xzero.xtile3.xr0c1.q1)=0 v(xzero.xtile3.xr0c1.q2)=0 v(xzero.xtile3.xr0c1.qn1)={vdd} v(xzero.xtile3.xr0c1.qn2)={vdd}
.ic v(xzero.xtile3.xr0c2.q1)=0 v(xzero.xtile3.xr0c2.q2)=0 v(xzero.xtile3.xr0c2.qn1)={vdd} v(xzero.xtile3.xr0c2.qn2)={vdd}
.ic v(xzero.xtile3.xr0c3.q1)=0 v(xzero.xtile3.xr0c3.q2)=0 v(xzero.xtile3.xr0c3.qn1)={vdd} v(xzero.xtile3.xr0c3.qn2)={vdd}
.ic v(xzero.xtile3.xr1c0.q1)=0 v(xzero.xtile3.xr1c0.q2)=0 v(xzero.xtile3.xr1c0.qn1)={vdd} v(xzero.xtile3.xr1c0.qn2)={vdd}
.ic v(xzero.xtile3.xr1c1.q1)=0 v(xzero.xtile3.xr1c1.q2)=0 v(xzero.xtile3.xr1c1.qn1)={vdd} v(xzero.xtile3.xr1c1.qn2)={vdd}
.ic v(xzero.xtile3.xr1c2.q1)=0 v(xzero.xtile3.xr1c2.q2)=0 v(xzero.xtile3.xr1c2.qn1)={vdd} v(xzero.xtile3.xr1c2.qn2)={vdd}
.ic v(xzero.xtile3.xr1c3.q1)=0 v(xzero.xtile3.xr1c3.q2)=0 v(xzero.xtile3.xr1c3.qn1)={vdd} v(xzero.xtile3.xr1c3.qn2)={vdd}
.ic v(xzero.xtile3.xr2c0.q1)=0 v(xzero.xtile3.xr2c0.q2)=0 v(xzero.xtile3.xr2c0.qn1)={vdd} v(xzero.xtile3.xr2c0.qn2)={vdd}
.ic v(xzero.xtile3.xr2c1.q1)=0 v(xzero.xtile3.xr2c1.q2)=0 v(xzero.xtile3.xr2c1.qn1)={vdd} v(xzero.xtile3.xr2c1.qn2)={vdd}
.ic v(xzero.xtile3.xr2c2.q1)=0 v(xzero.xtile3.xr2c2.q2)=0 v(xzero.xtile3.xr2c2.qn1)={vdd} v(xzero.xtile3.xr2c2.qn2)={vdd}
.ic v(xzero.xtile3.xr2c3.q1)=0 v(xzero.xtile3.xr2c3.q2)=0 v(xzero.xtile3.xr2c3.qn1)={vdd} v(xzero.xtile3.xr2c3.qn2)={vdd}
.ic v(xzero.xtile3.xr3c0.q1)=0 v(xzero.xtile3.xr3c0.q2)=0 v(xzero.xtile3.xr3c0.qn1)={vdd} v(xzero.xtile3.xr3c0.qn2)={vdd}
.ic v(xzero.xtile3.xr3c1.q1)=0 v(xzero.xtile3.xr3c1.q2)=0 v(xzero.xtile3.xr3c1.qn1)={vdd} v(xzero.xtile3.xr3c1.qn2)={vdd}
.ic v(xzero.xtile3.xr3c2.q1)=0 v(xzero.xtile3.xr3c2.q2)=0 v(xzero.xtile3.xr3c2.qn1)={vdd} v(xzero.xtile3.xr3c2.qn2)={vdd}
.ic v(xzero.xtile3.xr3c3.q1)=0 v(xzero.xtile3.xr3c3.q2)=0 v(xzero.xtile3.xr3c3.qn1)={vdd} v(xzero.xtile3.xr3c3.qn2)={vdd}
.ic v(xone.xtile0.xr0c0.q1)={vdd} v(xone.xtile0.xr0c0.q2)={vdd} v(xone.xtile0.xr0c0.qn1)=0 v(xone.xtile0.xr0c0.qn2)=0
.ic v(xone.xtile0.xr0c1.q1)={vdd} v(xone.xtile0.xr0c1.q2)={vdd} v(xone.xtile0.xr0c1.qn1)=0 v(xone.xtile0.xr0c1.qn2)=0
.ic v(xone.xtile0.xr0c2.q1)={vdd} v(xone.xtile0.xr0c2.q2)={vdd} v(xone.xtile0.xr0c2.qn1)=0 v(xone.xtile0.xr0c2.qn2)=0
.ic v(xone.xtile0.xr0c3.q1)={vdd} v(xone.xtile0.xr0c3.q2)={vdd} v(xone.xtile0.xr0c3.qn1)=0 v(xone.xtile0.xr0c3.qn2)=0
.ic v(xone.xtile0.xr1c0.q1)={vdd} v(xone.xtile0.xr1c0.q2)={vdd} v(xone.xtile0.xr1c0.qn1)=0 v(xone.xtile0.xr1c0.qn2)=0
.ic v(xone.xtile0.xr1c1.q1)={vdd} v(xone.xtile0.xr1c1.q2)={vdd} v(xone.xtile0.xr1c1.qn1)=0 v(xone.xtile0.xr1c1.qn2)=0
.ic v(xone.xtile0.xr1c2.q1)={vdd} v(xone.xtile0.xr1c2.q2)={vdd} v(xone.xtile0.xr1c2.qn1)=0 v(xone.xtile0.xr1c2.qn2)=0
.ic v(xone.xtile0.xr1c3.q1)={vdd} v(xone.xtile0.xr1c3.q2)={vdd} v(xone.xtile0.xr1c3.qn1)=0 v(xone.xtile0.xr1c3.qn2)=0
.ic v(xone.xtile0.xr2c0.q1)={vdd} v(xone.xtile0.xr2c0.q2)={vdd} v(xone.xtile0.xr2c0.qn1)=0 v(xone.xtile0.xr2c0.qn2)=0
.ic v(xone.xtile0.xr2c1.q1)={vdd} v(xone.xtile0.xr2c1.q2)={vdd} v(xone.xtile0.xr2c1.qn1)=0 v(xone.xtile0.xr2c1.qn2)=0
.ic v(xone.xtile0.xr2c2.q1)={vdd} v(xone.xtile0.xr2c2.q2)={vdd} v(xone.xtile0.xr2c2.qn1)=0 v(xone.xtile0.xr2c2.qn2)=0
.ic v(xone.xtile0.xr2c3.q1)={vdd} v(xone.xtile0.xr2c3.q2)={vdd} v(xone.xtile0.xr2c3.qn1)=0 v(xone.xtile0.xr2c3.qn2)=0
.ic v(xone.xtile0.xr3c0.q1)={vdd} v(xone.xtile0.xr3c0.q2)={vdd} v(xone.xtile0.xr3c0.qn1)=0 v(xone.xtile0.xr3c0.qn2)=0
.ic v(xone.xtile0.xr3c1.q1)={vdd} v(xone.xtile0.xr3c1.q2)={vdd} v(xone.xtile0.xr3c1.qn1)=0 v(xone.xtile0.xr3c1.qn2)=0
.ic v(xone.xtile0.xr3c2.q1)={vdd} v(xone.xtile0.xr3c2.q2)={vdd} v(xone.xtile0.xr3c2.qn1)=0 v(xone.xtile0.xr3c2.qn2)=0
.ic v(xone.xtile0.xr3c3.q1)={vdd} v(xone.xtile0.xr3c3.q2)={vdd} v(xone.xtile0.xr3c3.qn1)=0 v(xone.xtile0.xr3c3.qn2)=0
.ic v(xone.xtile1.xr0c0.q1)={vdd} v(xone.xtile1.xr0c0.q2)={vdd} v(xone.xtile1.xr0c0.qn1)=0 v(xone.xtile1.xr0c0.qn2)=0
.ic v(xone.xtile1.xr0c1.q1)={vdd} v(xone.xtile1.xr0c1.q2)={vdd} v(xone.xtile1.xr0c1.qn1)=0 v(xone.xtile1.xr0c1.qn2)=0
.ic v(xone.xtile1.xr0c2.q1)={vdd} v(xone.xtile1.xr0c2.q2)={vdd} v(xone.xtile1.xr0c2.qn1)=0 v(xone.xtile1.xr0c2.qn2)=0
.ic v(xone.xtile1.xr0c3.q1)={vdd} v(xone.xtile1.xr0c3.q2)={vdd} v(xone.xtile1.xr0c3.qn1)=0 v(xone.xtile1.xr0c3.qn2)=0
.ic v(xone.xtile1.xr1c0.q1)={vdd} v(xone.xtile1.xr1c0.q2)={vdd} v(xone.xtile1.xr1c0.qn1)=0 v(xone.xtile1.xr1c0.qn2)=0
.ic v(xone.xtile1.xr1c1.q1)={vdd} v(xone.xtile1.xr1c1.q2)={vdd} v(xone.xtile1.xr1c1.qn1)=0 v(xone.xtile1.xr1c1.qn2)=0
.ic v(xone.xtile1.xr1c2.q1)={vdd} v(xone.xtile1.xr1c2.q2)={vdd} v(xone.xtile1.xr1c2.qn1)=0 v(xone.xtile1.xr1c2.qn2)=0
.ic v(xone.xtile1.xr1c3.q1)={vdd} v(xone.xtile1.xr1c3.q2)={vdd} v(xone.xtile1.xr1c3.qn1)=0 v(xone.xtile1.xr1c3.qn2)=0
.ic v(xone.xtile1.xr2c0.q1)={vdd} v(xone.xtile1.xr2c0.q2)={vdd} v(xone.xtile1.xr2c0.qn1)=0 v(xone.xtile1.xr2c0.qn2)=0
.ic v(xone.xtile1.xr2c1.q1)={vdd} v(xone.xtile1.xr2c1.q2)={vdd} v(xone.xtile1.xr2c1.qn1)=0 v(xone.xtile1.xr2c1.qn2)=0
.ic v(xone.xtile1.xr2c2.q1)={vdd} v(xone.xtile1.xr2c2.q2)={vdd} v(xone.xtile1.xr2c2.qn1)=0 v(xone.xtile1.xr2c2.qn2)=0
.ic v(xone.xtile1.xr2c3.q1)={vdd} v(xone.xtile1.xr2c3.q2)={vdd} v(xone.xtile1.xr2c3.qn1)=0 v(xone.xtile1.xr2c3.qn2)=0
.ic v(xone.xtile1.xr3c0.q1)={vdd} v(xone.xtile1.xr3c0.q2)={vdd} v(xone.xtile1.xr3c0.qn1)=0 v(xone.xtile1.xr3c0.qn2)=0
.ic v(xone.xtile1.xr3c1.q1)={vdd} v(xone.xtile1.xr3c1.q2)={vdd} v(xone.xtile1.xr3c1.qn1)=0 v(xone.xtile1.xr3c1.qn2)=0
.ic v(xone.xtile1.xr3c2.q1)={vdd} v(xone.xtile1.xr3c2.q2)={vdd} v(xone.xtile1.xr3c2.qn1)=0 v(xone.xtile1.xr3c2.qn2)=0
.ic v(xone.xtile1.xr3c3.q1)={vdd} v(xone.xtile1.xr3c3.q2)={vdd} v(xone.xtile1.xr3c3.qn1)=0 v(xone.xtile1.xr3c3.qn2)=0
.ic v(xone.xtile2.xr0c0.q1)={vdd} v(xone.xtile2.xr0c0.q2)={vdd} v(xone.xtile2.xr0c0.qn1)=0 v(xone.xtile2.xr0c0.qn2)=0
.ic v(xone.xtile2.xr0c1.q1)={vdd} v(xone.xtile2.xr0c1.q2)={vdd} v(xone.xtile2.xr0c1.qn1)=0 v(xone.xtile2.xr0c1.qn2)=0
.ic v(xone.xtile2.xr0c2.q1)={vdd} v(xone.xtile2.xr0c2.q2)={vdd} v(xone.xtile2.xr0c2.qn1)=0 v(xone.xtile2.xr0c2.qn2)=0
.ic v(xone.xtile2.xr0c3.q1)={vdd} v(xone.xtile2.xr0c3.q2)={vdd} v(xone.xtile2.xr0c3.qn1)=0 v(xone.xtile2.xr0c3.qn2)=0
.ic v(xone.xtile2.xr1c0.q1)={vdd} v(xone.xtile2.xr1c0.q2)={vdd} v(xone.xtile2.xr1c0.qn1)=0 v(xone.xtile2.xr1c0.qn2)=0
.ic v(xone.xtile2.xr1c1.q1)={vdd} v(xone.xtile2.xr1c1.q2)={vdd} v(xone.xtile2.xr1c1.qn1)=0 v(xone.xtile2.xr1c1.qn2)=0
.ic v(xone.xtile2.xr1c2.q1)={vdd} v(xone.xtile2.xr1c2.q2)={vdd} v(xone.xtile2.xr1c2.qn1)=0 v(xone.xtile2.xr1c2.qn2)=0
.ic v(xone.xtile2.xr1c3.q1)={vdd} v(xone.xtile2.xr1c3.q2)={vdd} v(xone.xtile2.xr1c3.qn1)=0 v(xone.xtile2.xr1c3.qn2)=0
.ic v(xone.xtile2.xr2c0.q1)={vdd} v(xone.xtile2.xr2c0.q2)={vdd} v(xone.xtile2.xr2c0.qn1)=0 v(xone.xtile2.xr2c0.qn2)=0
.ic v(xone.xtile2.xr2c1.q1)={vdd} v(xone.xtile2.xr2c1.q2)={vdd} v(xone.xtile2.xr2c1.qn1)=0 v(xone.xtile2.xr2c1.qn2)=0
.ic v(xone.xtile2.xr2c2.q1)={vdd} v(xone.xtile2.xr2c2.q2)={vdd} v(xone.xtile2.xr2c2.qn1)=0 v(xone.xtile2.xr2c2.qn2)=0
.ic v(xone.xtile2.xr2c3.q1)={vdd} v(xone.xtile2.xr2c3.q2)={vdd} v(xone.xtile2.xr2c3.qn1)=0 v(xone.xtile2.xr2c3.qn2)=0
.ic v(xone.xtile2.xr3c0.q1)={vdd} v(xone.xtile2.xr3c0.q2)={vdd} v(xone.xtile2.xr3c0.qn1)=0 v(xone.xtile2.xr3c0.qn2)=0
.ic v(xone.xtile2.xr3c1.q1)={vdd} v(xone.xtile2.xr3c1.q2)={vdd} v(xone.xtile2.xr3c1.qn1)=0 v(xone.xtile2.xr3c1.qn2)=0
.ic v(xone.xtile2.xr3c2.q1)={vdd} v(xone.xtile2.xr3c2.q2)={vdd} v(xone.xtile2.xr3c2.qn1)=0 v(xone.xtile2.xr3c2.qn2)=0
.ic v(xone.xtile2.xr3c3.q1)={vdd} v(xone.xtile2.xr3c3.q2)={vdd} v(xone.xtile2.xr3c3.qn1)=0 v(xone.xtile2.xr3c3.qn2)=0
.ic v(xone.xtile3.xr0c0.q1)={vdd} v(xone.xtile3.xr0c0.q2)={vdd} v(xone.xtile3.xr0c0.qn1)=0 v(xone.xtile3.xr0c0.qn2)=0
.ic v(xone.xtile3.xr0c1.q1)={vdd} v(xone.xtile3.xr0c1.q2)={vdd} v(xone.xtile3.xr0c1.qn1)=0 v(xone.xtile3.xr0c1.qn2)=0
.ic v(xone.xtile3.xr0c2.q1)={vdd} v(xone.xtile3.xr0c2.q2)={vdd} v(xone.xtile3.xr0c2.qn1)=0 v(xone.xtile3.xr0c2.qn2)=0
.ic v(xone.xtile3.xr0c3.q1)={vdd} v(xone.xtile3.xr0c3.q2)={vdd} v(xone.xtile3.xr0c3.qn1)=0 v(xone.xtile3.xr0c3.qn2)=0
.ic v(xone.xtile3.xr1c0.q1)={vdd} v(xone.xtile3.xr1c0.q2)={vdd} v(xone.xtile3.xr1c0.qn1)=0 v(xone.xtile3.xr1c0.qn2)=0
.ic v(xone.xtile3.xr1c1.q1)={vdd} v(xone.xtile3.xr1c1.q2)={vdd} v(xone.xtile3.xr1c1.qn1)=0 v(xone.xtile3.xr1c1.qn2)=0
.ic v(xone.xtile3.xr1c2.q1)={vdd} v(xone.xtile3.xr1c2.q2)={vdd} v(xone.xtile3.xr1c2.qn1)=0 v(xone.xtile3.xr1c2.qn2)=0
.ic v(xone.xtile3.xr1c3.q1)={vdd} v(xone.xtile3.xr1c3.q2)={vdd} v(xone.xtile3.xr1c3.qn1)=0 v(xone.xtile3.xr1c3.qn2)=0
.ic v(xone.xtile3.xr2c0.q1)={vdd} v(xone.xtile3.xr2c0.q2)={vdd} v(xone.xtile3.xr2c0.qn1)=0 v(xone.xtile3.xr2c0.qn2)=0
.ic v(xone.xtile3.xr2c1.q1)={vdd} v(xone.xtile3.xr2c1.q2)={vdd} v(xone.xtile3.xr2c1.qn1)=0 v(xone.xtile3.xr2c1.qn2)=0
.ic v(xone.xtile3.xr2c2.q1)={vdd} v(xone.xtile3.xr2c2.q2)={vdd} v(xone.xtile3.xr2c2.qn1)=0 v(xone.xtile3.xr2c2.qn2)=0
.ic v(xone.xtile3.xr2c3.q1)={vdd} v(xone.xtile3.xr2c3.q2)={vdd} v(xone.xtile3.xr2c3.qn1)=0 v(xone.xtile3.xr2c3.qn2)=0
.ic v(xone.xtile3.xr3c0.q1)={vdd} v(xone.xtile3.xr3c0.q2)={vdd} v(xone.xtile3.xr3c0.qn1)=0 v(xone.xtile3.xr3c0.qn2)=0
.ic v(xone.xtile3.xr3c1.q1)={vdd} v(xone.xtile3.xr3c1.q2)={vdd} v(xone.xtile3.xr3c1.qn1)=0 v(xone.xtile3.xr3c1.qn2)=0
.ic v(xone.xtile3.xr3c2.q1)={vdd} v(xone.xtile3.xr3c2.q2)={vdd} v(xone.xtile3.xr3c2.qn1)=0 v(xone.xtile3.xr3c2.qn2)=0
.ic v(xone.xtile3.xr3c3.q1)={vdd} v(xone.xtile3.xr3c3.q2)={vdd} v(xone.xtile3.xr3c3.qn1)=0 v(xone.xtile3.xr3c3.qn2)=0

.control
save v(vdd_zero) i(vzero) i(vzero_driver) i(vone) i(vone_driver)
save v(xzero.xtile0.xr0c0.q1) v(xzero.xtile0.xr0c0.q2) v(xzero.xtile0.xr0c0.qn1) v(xzero.xtile0.xr0c0.qn2) v(xzero.xtile0.xr0c1.q1) v(xzero.xtile0.xr0c1.q2) v(xzero.xtile0.xr0c1.qn1) v(xzero.xtile0.xr0c1.qn2) v(xzero.xtile0.xr0c2.q1) v(xzero.xtile0.xr0c2.q2) v(xzero.xtile0.xr0c2.qn1) v(xzero.xtile0.xr0c2.qn2) v(xzero.xtile0.xr0c3.q1) v(xzero.xtile0.xr0c3.q2) v(xzero.xtile0.xr0c3.qn1) v(xzero.xtile0.xr0c3.qn2)
save v(xzero.xtile0.xr1c0.q1) v(xzero.xtile0.xr1c0.q2) v(xzero.xtile0.xr1c0.qn1) v(xzero.xtile0.xr1c0.qn2) v(xzero.xtile0.xr1c1.q1) v(xzero.xtile0.xr1c1.q2) v(xzero.xtile0.xr1c1.qn1) v(xzero.xtile0.xr1c1.qn2) v(xzero.xtile0.xr1c2.q1) v(xzero.xtile0.xr1c2.q2) v(xzero.xtile0.xr1c2.qn1) v(xzero.xtile0.xr1c2.qn2) v(xzero.xtile0.xr1c3.q1) v(xzero.xtile0.xr1c3.q2) v(xzero.xtile0.xr1c3.qn1) v(xzero.xtile0.xr1c3.qn2)
save v(xzero.xtile0.xr2c0.q1) v(xzero.xtile0.xr2c0.q2) v(xzero.xtile0.xr2c0.qn1) v(xzero.xtile0.xr2c0.qn2) v(xzero.xtile0.xr2c1.q1) v(xzero.xtile0.xr2c1.q2) v(xzero.xtile0.xr2c1.qn1) v(xzero.xtile0.xr2c1.qn2) v(xzero.xtile0.xr2c2.q1) v(xzero.xtile0.xr2c2.q2) v(xzero.xtile0.xr2c2.qn1) v(xzero.xtile0.xr2c2.qn2) v(xzero.xtile0.xr2c3.q1) v(xzero.xtile0.xr2c3.q2) v(xzero.xtile0.xr2c3.qn1) v(xzero.xtile0.xr2c3.qn2)
save v(xzero.xtile0.xr3c0.q1) v(xzero.xtile0.xr3c0.q2) v(xzero.xtile0.xr3c0.qn1) v(xzero.xtile0.xr3c0.qn2) v(xzero.xtile0.xr3c1.q1) v(xzero.xtile0.xr3c1.q2) v(xzero.xtile0.xr3c1.qn1) v(xzero.xtile0.xr3c1.qn2) v(xzero.xtile0.xr3c2.q1) v(xzero.xtile0.xr3c2.q2) v(xzero.xtile0.xr3c2.qn1) v(xzero.xtile0.xr3c2.qn2) v(xzero.xtile0.xr3c3.q1) v(xzero.xtile0.xr3c3.q2) v(xzero.xtile0.xr3c3.qn1) v(xzero.xtile0.xr3c3.qn2)
save v(xzero.xtile1.xr0c0.q1) v(xzero.xtile1.xr0c0.q2) v(xzero.xtile1.xr0c0.qn1) v(xzero.xtile1.xr0c0.qn2) v(xzero.xtile1.xr0c1.q1) v(xzero.xtile1.xr0c1.q2) v(xzero.xtile1.xr0c1.qn1) v(xzero.xtile1.xr0c1.qn2) v(xzero.xtile1.xr0c2.q1) v(xzero.xtile1.xr0c2.q2) v(xzero.xtile1.xr0c2.qn1) v(xzero.xtile1.xr0c2.qn2) v(xzero.xtile1.xr0c3.q1) v(xzero.xtile1.xr0c3.q2) v(xzero.xtile1.xr0c3.qn1) v(xzero.xtile1.xr0c3.qn2)
save v(xzero.xtile1.xr1c0.q1) v(xzero.xtile1.xr1c0.q2) v(xzero.xtile1.xr1c0.qn1) v(xzero.xtile1.xr1c0.qn2) v(xzero.xtile1.xr1c1.q1) v(xzero.xtile1.xr1c1.q2) v(xzero.xtile1.xr1c1.qn1) v(xzero.xtile1.xr1c1.qn2) v(xzero.xtile1.xr1c2.q1) v(xzero.xtile1.xr1c2.q2) v(xzero.xtile1.xr1c2.qn1) v(xzero.xtile1.xr1c2.qn2) v(xzero.xtile1.xr1c3.q1) v(xzero.xtile1.xr1c3.q2) v(xzero.xtile1.xr1c3.qn1) v(xzero.xtile1.xr1c3.qn2)
save v(xzero.xtile1.xr2c0.q1) v(xzero.xtile1.xr2c0.q2) v(xzero.xtile1.xr2c0.qn1) v(xzero.xtile1.xr2c0.qn2) v(xzero.xtile1.xr2c1.q1) v(xzero.xtile1.xr2c1.q2) v(xzero.xtile1.xr2c1.qn1) v(xzero.xtile1.xr2c1.qn2) v(xzero.xtile1.xr2c2.q1) v(xzero.xtile1.xr2c2.q2) v(xzero.xtile1.xr2c2.qn1) v(xzero.xtile1.xr2c2.qn2) v(xzero.xtile1.xr2c3.q1) v(xzero.xtile1.xr2c3.q2) v(xzero.xtile1.xr2c3.qn1) v(xzero.xtile1.xr2c3.qn2)
save v(xzero.xtile1.xr3c0.q1) v(xzero.xtile1.xr3c0.q2) v(xzero.xtile1.xr3c0.qn1) v(xzero.xtile1.xr3c0.qn2) v(xzero.xtile1.xr3c1.q1) v(xzero.xtile1.xr3c1.q2) v(xzero.xtile1.xr3c1.qn1) v(xzero.xtile1.xr3c1.qn2) v(xzero.xtile1.xr3c2.q1) v(xzero.xtile1.xr3c2.q2) v(xzero.xtile1.xr3c2.qn1) v(xzero.xtile1.xr3c2.qn2) v(xzero.xtile1.xr3c3.q1) v(xzero.xtile1.xr3c3.q2) v(xzero.xtile1.xr3c3.qn1) v(xzero.xtile1.xr3c3.qn2)
save v(xzero.xtile2.xr0c0.q1) v(xzero.xtile2.xr0c0.q2) v(xzero.xtile2.xr0c0.qn1) v(xzero.xtile2.xr0c0.qn2) v(xzero.xtile2.xr0c1.q1) v(xzero.xtile2.xr0c1.q2) v(xzero.xtile2.xr0c1.qn1) v(xzero.xtile2.xr0c1.qn2) v(xzero.xtile2.xr0c2.q1) v(xzero.xtile2.xr0c2.q2) v(xzero.xtile2.xr0c2.qn1) v(xzero.xtile2.xr0c2.qn2) v(xzero.xtile2.xr0c3.q1) v(xzero.xtile2.xr0c3.q2) v(xzero.xtile2.xr0c3.qn1) v(xzero.xtile2.xr0c3.qn2)
save v(xzero.xtile2.xr1c0.q1) v(xzero.xtile2.xr1c0.q2) v(xzero.xtile2.xr1c0.qn1) v(xzero.xtile2.xr1c0.qn2) v(xzero.xtile2.xr1c1.q1) v(xzero.xtile2.xr1c1.q2) v(xzero.xtile2.xr1c1.qn1) v(xzero.xtile2.xr1c1.qn2) v(xzero.xtile2.xr1c2.q1) v(xzero.xtile2.xr1c2.q2) v(xzero.xtile2.xr1c2.qn1) v(xzero.xtile2.xr1c2.qn2) v(xzero.xtile2.xr1c3.q1) v(xzero.xtile2.xr1c3.q2) v(xzero.xtile2.xr1c3.qn1) v(xzero.xtile2.xr1c3.qn2)
save v(xzero.xtile2.xr2c0.q1) v(xzero.xtile2.xr2c0.q2) v(xzero.xtile2.xr2c0.qn1) v(xzero.xtile2.xr2c0.qn2) v(xzero.xtile2.xr2c1.q1) v(xzero.xtile2.xr2c1.q2) v(xzero.xtile2.xr2c1.qn1) v(xzero.xtile2.xr2c1.qn2) v(xzero.xtile2.xr2c2.q1) v(xzero.xtile2.xr2c2.q2) v(xzero.xtile2.xr2c2.qn1) v(xzero.xtile2.xr2c2.qn2) v(xzero.xtile2.xr2c3.q1) v(xzero.xtile2.xr2c3.q2) v(xzero.xtile2.xr2c3.qn1) v(xzero.xtile2.xr2c3.qn2)
save v(xzero.xtile2.xr3c0.q1) v(xzero.xtile2.xr3c0.q2) v(xzero.xtile2.xr3c0.qn1) v(xzero.xtile2.xr3c0.qn2) v(xzero.xtile2.xr3c1.q1) v(xzero.xtile2.xr3c1.q2) v(xzero.xtile2.xr3c1.qn1) v(xzero.xtile2.xr3c1.qn2) v(xzero.xtile2.xr3c2.q1) v(xzero.xtile2.xr3c2.q2) v(xzero.xtile2.xr3c2.qn1) v(xzero.xtile2.xr3c2.qn2) v(xzero.xtile2.xr3c3.q1) v(xzero.xtile2.xr3c3.q2) v(xzero.xtile2.xr3c3.qn1) v(xzero.xtile2.xr3c3.qn2)
save v(xzero.xtile3.xr0c0.q1) v(xzero.xtile3.xr0c0.q2) v(xzero.xtile3.xr0c0.qn1) v(xzero.xtile3.xr0c0.qn2) v(xzero.xtile3.xr0c1.q1) v(xzero.xtile3.xr0c1.q2) v(xzero.xtile3.xr0c1.qn1) v(xzero.xtile3.xr0c1.qn2) v(xzero.xtile3.xr0c2.q1) v(xzero.xtile3.xr0c2.q2) v(xzero.xtile3.xr0c2.qn1) v(xzero.xtile3.xr0c2.qn2) v(xzero.xtile3.xr0c3.q1) v(xzero.xtile3.xr0c3.q2) v(xzero.xtile3.xr0c3.qn1) v(xzero.xtile3.xr0c3.qn2)
save v(xzero.xtile3.xr1c0.q1) v(xzero.xtile3.xr1c0.q2) v(xzero.xtile3.xr1c0.qn1) v(xzero.xtile3.xr1c0.qn2) v(xzero.xtile3.xr1c1.q1) v(xzero.xtile3.xr1c1.q2) v(xzero.xtile3.xr1c1.qn1) v(xzero.xtile3.xr1c1.qn2) v(xzero.xtile3.xr1c2.q1) v(xzero.xtile3.xr1c2.q2) v(xzero.xtile3.xr1c2.qn1) v(xzero.xtile3.xr1c2.qn2) v(xzero.xtile3.xr1c3.q1) v(xzero.xtile3.xr1c3.q2) v(xzero.xtile3.xr1c3.qn1) v(xzero.xtile3.xr1c3.qn2)
save v(xzero.xtile3.xr2c0.q1) v(xzero.xtile3.xr2c0.q2) v(xzero.xtile3.xr2c0.qn1) v(xzero.xtile3.xr2c0.qn2) v(xzero.xtile3.xr2c1.q1) v(xzero.xtile3.xr2c1.q2) v(xzero.xtile3.xr2c1.qn1) v(xzero.xtile3.xr2c1.qn2) v(xzero.xtile3.xr2c2.q1) v(xzero.xtile3.xr2c2.q2) v(xzero.xtile3.xr2c2.qn1) v(xzero.xtile3.xr2c2.qn2) v(xzero.xtile3.xr2c3.q1) v(xzero.xtile3.xr2c3.q2) v(xzero.xtile3.xr2c3.qn1) v(xzero.xtile3.xr2c3.qn2)
save v(xzero.xtile3.xr3c0.q1) v(xzero.xtile3.xr3c0.q2) v(xzero.xtile3.xr3c0.qn1) v(xzero.xtile3.xr3c0.qn2) v(xzero.xtile3.xr3c1.q1) v(xzero.xtile3.xr3c1.q2) v(xzero.xtile3.xr3c1.qn1) v(xzero.xtile3.xr3c1.qn2) v(xzero.xtile3.xr3c2.q1) v(xzero.xtile3.xr3c2.q2) v(xzero.xtile3.xr3c2.qn1) v(xzero.xtile3.xr3c2.qn2) v(xzero.xtile3.xr3c3.q1) v(xzero.xtile3.xr3c3.q2) v(xzero.xtile3.xr3c3.qn1) v(xzero.xtile3.xr3c3.qn2)
save v(xone.xtile0.xr0c0.q1) v(xone.xtile0.xr0c0.q2) v(xone.xtile0.xr0c0.qn1) v(xone.xtile0.xr0c0.qn2) v(xone.xtile0.xr0c1.q1) v(xone.xtile0.xr0c1.q2) v(xone.xtile0.xr0c1.qn1) v(xone.xtile0.xr0c1.qn2) v(xone.xtile0.xr0c2.q1) v(xone.xtile0.xr0c2.q2) v(xone.xtile0.xr0c2.qn1) v(xone.xtile0.xr0c2.qn2) v(xone.xtile0.xr0c3.q1) v(xone.xtile0.xr0c3.q2) v(xone.xtile0.xr0c3.qn1) v(xone.xtile0.xr0c3.qn2)
save v(xone.xtile0.xr1c0.q1) v(xone.xtile0.xr1c0.q2) v(xone.xtile0.xr1c0.qn1) v(xone.xtile0.xr1c0.qn2) v(xone.xtile0.xr1c1.q1) v(xone.xtile0.xr1c1.q2) v(xone.xtile0.xr1c1.qn1) v(xone.xtile0.xr1c1.qn2) v(xone.xtile0.xr1c2.q1) v(xone.xtile0.xr1c2.q2) v(xone.xtile0.xr1c2.qn1) v(xone.xtile0.xr1c2.qn2) v(xone.xtile0.xr1c3.q1) v(xone.xtile0.xr1c3.q2) v(xone.xtile0.xr1c3.qn1) v(xone.xtile0.xr1c3.qn2)
save v(xone.xtile0.xr2c0.q1) v(xone.xtile0.xr2c0.q2) v(xone.xtile0.xr2c0.qn1) v(xone.xtile0.xr2c0.qn2) v(xone.xtile0.xr2c1.q1) v(xone.xtile0.xr2c1.q2) v(xone.xtile0.xr2c1.qn1) v(xone.xtile0.xr2c1.qn2) v(xone.xtile0.xr2c2.q1) v(xone.xtile0.xr2c2.q2) v(xone.xtile0.xr2c2.qn1) v(xone.xtile0.xr2c2.qn2) v(xone.xtile0.xr2c3.q1) v(xone.xtile0.xr2c3.q2) v(xone.xtile0.xr2c3.qn1) v(xone.xtile0.xr2c3.qn2)
save v(xone.xtile0.xr3c0.q1) v(xone.xtile0.xr3c0.q2) v(xone.xtile0.xr3c0.qn1) v(xone.xtile0.xr3c0.qn2) v(xone.xtile0.xr3c1.q1) v(xone.xtile0.xr3c1.q2) v(xone.xtile0.xr3c1.qn1) v(xone.xtile0.xr3c1.qn2) v(xone.xtile0.xr3c2.q1) v(xone.xtile0.xr3c2.q2) v(xone.xtile0.xr3c2.qn1) v(xone.xtile0.xr3c2.qn2) v(xone.xtile0.xr3c3.q1) v(xone.xtile0.xr3c3.q2) v(xone.xtile0.xr3c3.qn1) v(xone.xtile0.xr3c3.qn2)
save v(xone.xtile1.xr0c0.q1) v(xone.xtile1.xr0c0.q2) v(xone.xtile1.xr0c0.qn1) v(xone.xtile1.xr0c0.qn2) v(xone.xtile1.xr0c1.q1) v(xone.xtile1.xr0c1.q2) v(xone.xtile1.xr0c1.qn1) v(xone.xtile1.xr0c1.qn2) v(xone.xtile1.xr0c2.q1) v(xone.xtile1.xr0c2.q2) v(xone.xtile1.xr0c2.qn1) v(xone.xtile1.xr0c2.qn2) v(xone.xtile1.xr0c3.q1) v(xone.xtile1.xr0c3.q2) v(xone.xtile1.xr0c3.qn1) v(xone.xtile1.xr0c3.qn2)
save v(xone.xtile1.xr1c0.q1) v(xone.xtile1.xr1c0.q2) v(xone.xtile1.xr1c0.qn1) v(xone.xtile1.xr1c0.qn2) v(xone.xtile1.xr1c1.q1) v(xone.xtile1.xr1c1.q2) v(xone.xtile1.xr1c1.qn1) v(xone.xtile1.xr1c1.qn2) v(xone.xtile1.xr1c2.q1) v(xone.xtile1.xr1c2.q2) v(xone.xtile1.xr1c2.qn1) v(xone.xtile1.xr1c2.qn2) v(xone.xtile1.xr1c3.q1) v(xone.xtile1.xr1c3.q2) v(xone.xtile1.xr1c3.qn1) v(xone.xtile1.xr1c3.qn2)
save v(xone.xtile1.xr2c0.q1) v(xone.xtile1.xr2c0.q2) v(xone.xtile1.xr2c0.qn1) v(xone.xtile1.xr2c0.qn2) v(xone.xtile1.xr2c1.q1) v(xone.xtile1.xr2c1.q2) v(xone.xtile1.xr2c1.qn1) v(xone.xtile1.xr2c1.qn2) v(xone.xtile1.xr2c2.q1) v(xone.xtile1.xr2c2.q2) v(xone.xtile1.xr2c2.qn1) v(xone.xtile1.xr2c2.qn2) v(xone.xtile1.xr2c3.q1) v(xone.xtile1.xr2c3.q2) v(xone.xtile1.xr2c3.qn1) v(xone.xtile1.xr2c3.qn2)
save v(xone.xtile1.xr3c0.q1) v(xone.xtile1.xr3c0.q2) v(xone.xtile1.xr3c0.qn1) v(xone.xtile1.xr3c0.qn2) v(xone.xtile1.xr3c1.q1) v(xone.xtile1.xr3c1.q2) v(xone.xtile1.xr3c1.qn1) v(xone.xtile1.xr3c1.qn2) v(xone.xtile1.xr3c2.q1) v(xone.xtile1.xr3c2.q2) v(xone.xtile1.xr3c2.qn1) v(xone.xtile1.xr3c2.qn2) v(xone.xtile1.xr3c3.q1) v(xone.xtile1.xr3c3.q2) v(xone.xtile1.xr3c3.qn1) v(xone.xtile1.xr3c3.qn2)
save v(xone.xtile2.xr0c0.q1) v(xone.xtile2.xr0c0.q2) v(xone.xtile2.xr0c0.qn1) v(xone.xtile2.xr0c0.qn2) v(xone.xtile2.xr0c1.q1) v(xone.xtile2.xr0c1.q2) v(xone.xtile2.xr0c1.qn1) v(xone.xtile2.xr0c1.qn2) v(xone.xtile2.xr0c2.q1) v(xone.xtile2.xr0c2.q2) v(xone.xtile2.xr0c2.qn1) v(xone.xtile2.xr0c2.qn2) v(xone.xtile2.xr0c3.q1) v(xone.xtile2.xr0c3.q2) v(xone.xtile2.xr0c3.qn1) v(xone.xtile2.xr0c3.qn2)
save v(xone.xtile2.xr1c0.q1) v(xone.xtile2.xr1c0.q2) v(xone.xtile2.xr1c0.qn1) v(xone.xtile2.xr1c0.qn2) v(xone.xtile2.xr1c1.q1) v(xone.xtile2.xr1c1.q2) v(xone.xtile2.xr1c1.qn1) v(xone.xtile2.xr1c1.qn2) v(xone.xtile2.xr1c2.q1) v(xone.xtile2.xr1c2.q2) v(xone.xtile2.xr1c2.qn1) v(xone.xtile2.xr1c2.qn2) v(xone.xtile2.xr1c3.q1) v(xone.xtile2.xr1c3.q2) v(xone.xtile2.xr1c3.qn1) v(xone.xtile2.xr1c3.qn2)
save v(xone.xtile2.xr2c0.q1) v(xone.xtile2.xr2c0.q2) v(xone.xtile2.xr2c0.qn1) v(xone.xtile2.xr2c0.qn2) v(xone.xtile2.xr2c1.q1) v(xone.xtile2.xr2c1.q2) v(xone.xtile2.xr2c1.qn1) v(xone.xtile2.xr2c1.qn2) v(xone.xtile2.xr2c2.q1) v(xone.xtile2.xr2c2.q2) v(xone.xtile2.xr2c2.qn1) v(xone.xtile2.xr2c2.qn2) v(xone.xtile2.xr2c3.q1) v(xone.xtile2.xr2c3.q2) v(xone.xtile2.xr2c3.qn1) v(xone.xtile2.xr2c3.qn2)
save v(xone.xtile2.xr3c0.q1) v(xone.xtile2.xr3c0.q2) v(xone.xtile2.xr3c0.qn1) v(xone.xtile2.xr3c0.qn2) v(xone.xtile2.xr3c1.q1) v(xone.xtile2.xr3c1.q2) v(xone.xtile2.xr3c1.qn1) v(xone.xtile2.xr3c1.qn2) v(xone.xtile2.xr3c2.q1) v(xone.xtile2.xr3c2.q2) v(xone.xtile2.xr3c2.qn1) v(xone.xtile2.xr3c2.qn2) v(xone.xtile2.xr3c3.q1) v(xone.xtile2.xr3c3.q2) v(xone.xtile2.xr3c3.qn1) v(xone.xtile2.xr3c3.qn2)
save v(xone.xtile3.xr0c0.q1) v(xone.xtile3.xr0c0.q2) v(xone.xtile3.xr0c0.qn1) v(xone.xtile3.xr0c0.qn2) v(xone.xtile3.xr0c1.q1) v(xone.xtile3.xr0c1.q2) v(xone.xtile3.xr0c1.qn1) v(xone.xtile3.xr0c1.qn2) v(xone.xtile3.xr0c2.q1) v(xone.xtile3.xr0c2.q2) v(xone.xtile3.xr0c2.qn1) v(xone.xtile3.xr0c2.qn2) v(xone.xtile3.xr0c3.q1) v(xone.xtile3.xr0c3.q2) v(xone.xtile3.xr0c3.qn1) v(xone.xtile3.xr0c3.qn2)
save v(xone.xtile3.xr1c0.q1) v(xone.xtile3.xr1c0.q2) v(xone.xtile3.xr1c0.qn1) v(xone.xtile3.xr1c0.qn2) v(xone.xtile3.xr1c1.q1) v(xone.xtile3.xr1c1.q2) v(xone.xtile3.xr1c1.qn1) v(xone.xtile3.xr1c1.qn2) v(xone.xtile3.xr1c2.q1) v(xone.xtile3.xr1c2.q2) v(xone.xtile3.xr1c2.qn1) v(xone.xtile3.xr1c2.qn2) v(xone.xtile3.xr1c3.q1) v(xone.xtile3.xr1c3.q2) v(xone.xtile3.xr1c3.qn1) v(xone.xtile3.xr1c3.qn2)
save v(xone.xtile3.xr2c0.q1) v(xone.xtile3.xr2c0.q2) v(xone.xtile3.xr2c0.qn1) v(xone.xtile3.xr2c0.qn2) v(xone.xtile3.xr2c1.q1) v(xone.xtile3.xr2c1.q2) v(xone.xtile3.xr2c1.qn1) v(xone.xtile3.xr2c1.qn2) v(xone.xtile3.xr2c2.q1) v(xone.xtile3.xr2c2.q2) v(xone.xtile3.xr2c2.qn1) v(xone.xtile3.xr2c2.qn2) v(xone.xtile3.xr2c3.q1) v(xone.xtile3.xr2c3.q2) v(xone.xtile3.xr2c3.qn1) v(xone.xtile3.xr2c3.qn2)
save v(xone.xtile3.xr3c0.q1) v(xone.xtile3.xr3c0.q2) v(xone.xtile3.xr3c0.qn1) v(xone.xtile3.xr3c0.qn2) v(xone.xtile3.xr3c1.q1) v(xone.xtile3.xr3c1.q2) v(xone.xtile3.xr3c1.qn1) v(xone.xtile3.xr3c1.qn2) v(xone.xtile3.xr3c2.q1) v(xone.xtile3.xr3c2.q2) v(xone.xtile3.xr3c2.qn1) v(xone.xtile3.xr3c2.qn2) v(xone.xtile3.xr3c3.q1) v(xone.xtile3.xr3c3.q2) v(xone.xtile3.xr3c3.qn1) v(xone.xtile3.xr3c3.qn2)
tran 1n 60n 0 2n

* Write the table for the post script
let vdd = v(vdd_zero)
let zero_array = -i(vzero)
let zero_driver = -i(vzero_driver)
let one_array = -i(vone)
let one_driver = -i(vone_driver)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hold.txt vdd zero_array zero_driver one_array one_driver v(xzero.xtile0.xr0c0.q1) v(xzero.xtile0.xr0c0.q2) v(xzero.xtile0.xr0c0.qn1) v(xzero.xtile0.xr0c0.qn2) v(xzero.xtile0.xr0c1.q1) v(xzero.xtile0.xr0c1.q2) v(xzero.xtile0.xr0c1.qn1) v(xzero.xtile0.xr0c1.qn2) v(xzero.xtile0.xr0c2.q1) v(xzero.xtile0.xr0c2.q2) v(xzero.xtile0.xr0c2.qn1) v(xzero.xtile0.xr0c2.qn2) v(xzero.xtile0.xr0c3.q1) v(xzero.xtile0.xr0c3.q2) v(xzero.xtile0.xr0c3.qn1) v(xzero.xtile0.xr0c3.qn2) v(xzero.xtile0.xr1c0.q1) v(xzero.xtile0.xr1c0.q2) v(xzero.xtile0.xr1c0.qn1) v(xzero.xtile0.xr1c0.qn2) v(xzero.xtile0.xr1c1.q1) v(xzero.xtile0.xr1c1.q2) v(xzero.xtile0.xr1c1.qn1) v(xzero.xtile0.xr1c1.qn2) v(xzero.xtile0.xr1c2.q1) v(xzero.xtile0.xr1c2.q2) v(xzero.xtile0.xr1c2.qn1) v(xzero.xtile0.xr1c2.qn2) v(xzero.xtile0.xr1c3.q1) v(xzero.xtile0.xr1c3.q2) v(xzero.xtile0.xr1c3.qn1) v(xzero.xtile0.xr1c3.qn2) v(xzero.xtile0.xr2c0.q1) v(xzero.xtile0.xr2c0.q2) v(xzero.xtile0.xr2c0.qn1) v(xzero.xtile0.xr2c0.qn2) v(xzero.xtile0.xr2c1.q1) v(xzero.xtile0.xr2c1.q2) v(xzero.xtile0.xr2c1.qn1) v(xzero.xtile0.xr2c1.qn2) v(xzero.xtile0.xr2c2.q1) v(xzero.xtile0.xr2c2.q2) v(xzero.xtile0.xr2c2.qn1) v(xzero.xtile0.xr2c2.qn2) v(xzero.xtile0.xr2c3.q1) v(xzero.xtile0.xr2c3.q2) v(xzero.xtile0.xr2c3.qn1) v(xzero.xtile0.xr2c3.qn2) v(xzero.xtile0.xr3c0.q1) v(xzero.xtile0.xr3c0.q2) v(xzero.xtile0.xr3c0.qn1) v(xzero.xtile0.xr3c0.qn2) v(xzero.xtile0.xr3c1.q1) v(xzero.xtile0.xr3c1.q2) v(xzero.xtile0.xr3c1.qn1) v(xzero.xtile0.xr3c1.qn2) v(xzero.xtile0.xr3c2.q1) v(xzero.xtile0.xr3c2.q2) v(xzero.xtile0.xr3c2.qn1) v(xzero.xtile0.xr3c2.qn2) v(xzero.xtile0.xr3c3.q1) v(xzero.xtile0.xr3c3.q2) v(xzero.xtile0.xr3c3.qn1) v(xzero.xtile0.xr3c3.qn2) v(xzero.xtile1.xr0c0.q1) v(xzero.xtile1.xr0c0.q2) v(xzero.xtile1.xr0c0.qn1) v(xzero.xtile1.xr0c0.qn2) v(xzero.xtile1.xr0c1.q1) v(xzero.xtile1.xr0c1.q2) v(xzero.xtile1.xr0c1.qn1) v(xzero.xtile1.xr0c1.qn2) v(xzero.xtile1.xr0c2.q1) v(xzero.xtile1.xr0c2.q2) v(xzero.xtile1.xr0c2.qn1) v(xzero.xtile1.xr0c2.qn2) v(xzero.xtile1.xr0c3.q1) v(xzero.xtile1.xr0c3.q2) v(xzero.xtile1.xr0c3.qn1) v(xzero.xtile1.xr0c3.qn2) v(xzero.xtile1.xr1c0.q1) v(xzero.xtile1.xr1c0.q2) v(xzero.xtile1.xr1c0.qn1) v(xzero.xtile1.xr1c0.qn2) v(xzero.xtile1.xr1c1.q1) v(xzero.xtile1.xr1c1.q2) v(xzero.xtile1.xr1c1.qn1) v(xzero.xtile1.xr1c1.qn2) v(xzero.xtile1.xr1c2.q1) v(xzero.xtile1.xr1c2.q2) v(xzero.xtile1.xr1c2.qn1) v(xzero.xtile1.xr1c2.qn2) v(xzero.xtile1.xr1c3.q1) v(xzero.xtile1.xr1c3.q2) v(xzero.xtile1.xr1c3.qn1) v(xzero.xtile1.xr1c3.qn2) v(xzero.xtile1.xr2c0.q1) v(xzero.xtile1.xr2c0.q2) v(xzero.xtile1.xr2c0.qn1) v(xzero.xtile1.xr2c0.qn2) v(xzero.xtile1.xr2c1.q1) v(xzero.xtile1.xr2c1.q2) v(xzero.xtile1.xr2c1.qn1) v(xzero.xtile1.xr2c1.qn2) v(xzero.xtile1.xr2c2.q1) v(xzero.xtile1.xr2c2.q2) v(xzero.xtile1.xr2c2.qn1) v(xzero.xtile1.xr2c2.qn2) v(xzero.xtile1.xr2c3.q1) v(xzero.xtile1.xr2c3.q2) v(xzero.xtile1.xr2c3.qn1) v(xzero.xtile1.xr2c3.qn2) v(xzero.xtile1.xr3c0.q1) v(xzero.xtile1.xr3c0.q2) v(xzero.xtile1.xr3c0.qn1) v(xzero.xtile1.xr3c0.qn2) v(xzero.xtile1.xr3c1.q1) v(xzero.xtile1.xr3c1.q2) v(xzero.xtile1.xr3c1.qn1) v(xzero.xtile1.xr3c1.qn2) v(xzero.xtile1.xr3c2.q1) v(xzero.xtile1.xr3c2.q2) v(xzero.xtile1.xr3c2.qn1) v(xzero.xtile1.xr3c2.qn2) v(xzero.xtile1.xr3c3.q1) v(xzero.xtile1.xr3c3.q2) v(xzero.xtile1.xr3c3.qn1) v(xzero.xtile1.xr3c3.qn2) v(xzero.xtile2.xr0c0.q1) v(xzero.xtile2.xr0c0.q2) v(xzero.xtile2.xr0c0.qn1) v(xzero.xtile2.xr0c0.qn2) v(xzero.xtile2.xr0c1.q1) v(xzero.xtile2.xr0c1.q2) v(xzero.xtile2.xr0c1.qn1) v(xzero.xtile2.xr0c1.qn2) v(xzero.xtile2.xr0c2.q1) v(xzero.xtile2.xr0c2.q2) v(xzero.xtile2.xr0c2.qn1) v(xzero.xtile2.xr0c2.qn2) v(xzero.xtile2.xr0c3.q1) v(xzero.xtile2.xr0c3.q2) v(xzero.xtile2.xr0c3.qn1) v(xzero.xtile2.xr0c3.qn2) v(xzero.xtile2.xr1c0.q1) v(xzero.xtile2.xr1c0.q2) v(xzero.xtile2.xr1c0.qn1) v(xzero.xtile2.xr1c0.qn2) v(xzero.xtile2.xr1c1.q1) v(xzero.xtile2.xr1c1.q2) v(xzero.xtile2.xr1c1.qn1) v(xzero.xtile2.xr1c1.qn2) v(xzero.xtile2.xr1c2.q1) v(xzero.xtile2.xr1c2.q2) v(xzero.xtile2.xr1c2.qn1) v(xzero.xtile2.xr1c2.qn2) v(xzero.xtile2.xr1c3.q1) v(xzero.xtile2.xr1c3.q2) v(xzero.xtile2.xr1c3.qn1) v(xzero.xtile2.xr1c3.qn2) v(xzero.xtile2.xr2c0.q1) v(xzero.xtile2.xr2c0.q2) v(xzero.xtile2.xr2c0.qn1) v(xzero.xtile2.xr2c0.qn2) v(xzero.xtile2.xr2c1.q1) v(xzero.xtile2.xr2c1.q2) v(xzero.xtile2.xr2c1.qn1) v(xzero.xtile2.xr2c1.qn2) v(xzero.xtile2.xr2c2.q1) v(xzero.xtile2.xr2c2.q2) v(xzero.xtile2.xr2c2.qn1) v(xzero.xtile2.xr2c2.qn2) v(xzero.xtile2.xr2c3.q1) v(xzero.xtile2.xr2c3.q2) v(xzero.xtile2.xr2c3.qn1) v(xzero.xtile2.xr2c3.qn2) v(xzero.xtile2.xr3c0.q1) v(xzero.xtile2.xr3c0.q2) v(xzero.xtile2.xr3c0.qn1) v(xzero.xtile2.xr3c0.qn2) v(xzero.xtile2.xr3c1.q1) v(xzero.xtile2.xr3c1.q2) v(xzero.xtile2.xr3c1.qn1) v(xzero.xtile2.xr3c1.qn2) v(xzero.xtile2.xr3c2.q1) v(xzero.xtile2.xr3c2.q2) v(xzero.xtile2.xr3c2.qn1) v(xzero.xtile2.xr3c2.qn2) v(xzero.xtile2.xr3c3.q1) v(xzero.xtile2.xr3c3.q2) v(xzero.xtile2.xr3c3.qn1) v(xzero.xtile2.xr3c3.qn2) v(xzero.xtile3.xr0c0.q1) v(xzero.xtile3.xr0c0.q2) v(xzero.xtile3.xr0c0.qn1) v(xzero.xtile3.xr0c0.qn2) v(xzero.xtile3.xr0c1.q1) v(xzero.xtile3.xr0c1.q2) v(xzero.xtile3.xr0c1.qn1) v(xzero.xtile3.xr0c1.qn2) v(xzero.xtile3.xr0c2.q1) v(xzero.xtile3.xr0c2.q2) v(xzero.xtile3.xr0c2.qn1) v(xzero.xtile3.xr0c2.qn2) v(xzero.xtile3.xr0c3.q1) v(xzero.xtile3.xr0c3.q2) v(xzero.xtile3.xr0c3.qn1) v(xzero.xtile3.xr0c3.qn2) v(xzero.xtile3.xr1c0.q1) v(xzero.xtile3.xr1c0.q2) v(xzero.xtile3.xr1c0.qn1) v(xzero.xtile3.xr1c0.qn2) v(xzero.xtile3.xr1c1.q1) v(xzero.xtile3.xr1c1.q2) v(xzero.xtile3.xr1c1.qn1) v(xzero.xtile3.xr1c1.qn2) v(xzero.xtile3.xr1c2.q1) v(xzero.xtile3.xr1c2.q2) v(xzero.xtile3.xr1c2.qn1) v(xzero.xtile3.xr1c2.qn2) v(xzero.xtile3.xr1c3.q1) v(xzero.xtile3.xr1c3.q2) v(xzero.xtile3.xr1c3.qn1) v(xzero.xtile3.xr1c3.qn2) v(xzero.xtile3.xr2c0.q1) v(xzero.xtile3.xr2c0.q2) v(xzero.xtile3.xr2c0.qn1) v(xzero.xtile3.xr2c0.qn2) v(xzero.xtile3.xr2c1.q1) v(xzero.xtile3.xr2c1.q2) v(xzero.xtile3.xr2c1.qn1) v(xzero.xtile3.xr2c1.qn2) v(xzero.xtile3.xr2c2.q1) v(xzero.xtile3.xr2c2.q2) v(xzero.xtile3.xr2c2.qn1) v(xzero.xtile3.xr2c2.qn2) v(xzero.xtile3.xr2c3.q1) v(xzero.xtile3.xr2c3.q2) v(xzero.xtile3.xr2c3.qn1) v(xzero.xtile3.xr2c3.qn2) v(xzero.xtile3.xr3c0.q1) v(xzero.xtile3.xr3c0.q2) v(xzero.xtile3.xr3c0.qn1) v(xzero.xtile3.xr3c0.qn2) v(xzero.xtile3.xr3c1.q1) v(xzero.xtile3.xr3c1.q2) v(xzero.xtile3.xr3c1.qn1) v(xzero.xtile3.xr3c1.qn2) v(xzero.xtile3.xr3c2.q1) v(xzero.xtile3.xr3c2.q2) v(xzero.xtile3.xr3c2.qn1) v(xzero.xtile3.xr3c2.qn2) v(xzero.xtile3.xr3c3.q1) v(xzero.xtile3.xr3c3.q2) v(xzero.xtile3.xr3c3.qn1) v(xzero.xtile3.xr3c3.qn2) v(xone.xtile0.xr0c0.q1) v(xone.xtile0.xr0c0.q2) v(xone.xtile0.xr0c0.qn1) v(xone.xtile0.xr0c0.qn2) v(xone.xtile0.xr0c1.q1) v(xone.xtile0.xr0c1.q2) v(xone.xtile0.xr0c1.qn1) v(xone.xtile0.xr0c1.qn2) v(xone.xtile0.xr0c2.q1) v(xone.xtile0.xr0c2.q2) v(xone.xtile0.xr0c2.qn1) v(xone.xtile0.xr0c2.qn2) v(xone.xtile0.xr0c3.q1) v(xone.xtile0.xr0c3.q2) v(xone.xtile0.xr0c3.qn1) v(xone.xtile0.xr0c3.qn2) v(xone.xtile0.xr1c0.q1) v(xone.xtile0.xr1c0.q2) v(xone.xtile0.xr1c0.qn1) v(xone.xtile0.xr1c0.qn2) v(xone.xtile0.xr1c1.q1) v(xone.xtile0.xr1c1.q2) v(xone.xtile0.xr1c1.qn1) v(xone.xtile0.xr1c1.qn2) v(xone.xtile0.xr1c2.q1) v(xone.xtile0.xr1c2.q2) v(xone.xtile0.xr1c2.qn1) v(xone.xtile0.xr1c2.qn2) v(xone.xtile0.xr1c3.q1) v(xone.xtile0.xr1c3.q2) v(xone.xtile0.xr1c3.qn1) v(xone.xtile0.xr1c3.qn2) v(xone.xtile0.xr2c0.q1) v(xone.xtile0.xr2c0.q2) v(xone.xtile0.xr2c0.qn1) v(xone.xtile0.xr2c0.qn2) v(xone.xtile0.xr2c1.q1) v(xone.xtile0.xr2c1.q2) v(xone.xtile0.xr2c1.qn1) v(xone.xtile0.xr2c1.qn2) v(xone.xtile0.xr2c2.q1) v(xone.xtile0.xr2c2.q2) v(xone.xtile0.xr2c2.qn1) v(xone.xtile0.xr2c2.qn2) v(xone.xtile0.xr2c3.q1) v(xone.xtile0.xr2c3.q2) v(xone.xtile0.xr2c3.qn1) v(xone.xtile0.xr2c3.qn2) v(xone.xtile0.xr3c0.q1) v(xone.xtile0.xr3c0.q2) v(xone.xtile0.xr3c0.qn1) v(xone.xtile0.xr3c0.qn2) v(xone.xtile0.xr3c1.q1) v(xone.xtile0.xr3c1.q2) v(xone.xtile0.xr3c1.qn1) v(xone.xtile0.xr3c1.qn2) v(xone.xtile0.xr3c2.q1) v(xone.xtile0.xr3c2.q2) v(xone.xtile0.xr3c2.qn1) v(xone.xtile0.xr3c2.qn2) v(xone.xtile0.xr3c3.q1) v(xone.xtile0.xr3c3.q2) v(xone.xtile0.xr3c3.qn1) v(xone.xtile0.xr3c3.qn2) v(xone.xtile1.xr0c0.q1) v(xone.xtile1.xr0c0.q2) v(xone.xtile1.xr0c0.qn1) v(xone.xtile1.xr0c0.qn2) v(xone.xtile1.xr0c1.q1) v(xone.xtile1.xr0c1.q2) v(xone.xtile1.xr0c1.qn1) v(xone.xtile1.xr0c1.qn2) v(xone.xtile1.xr0c2.q1) v(xone.xtile1.xr0c2.q2) v(xone.xtile1.xr0c2.qn1) v(xone.xtile1.xr0c2.qn2) v(xone.xtile1.xr0c3.q1) v(xone.xtile1.xr0c3.q2) v(xone.xtile1.xr0c3.qn1) v(xone.xtile1.xr0c3.qn2) v(xone.xtile1.xr1c0.q1) v(xone.xtile1.xr1c0.q2) v(xone.xtile1.xr1c0.qn1) v(xone.xtile1.xr1c0.qn2) v(xone.xtile1.xr1c1.q1) v(xone.xtile1.xr1c1.q2) v(xone.xtile1.xr1c1.qn1) v(xone.xtile1.xr1c1.qn2) v(xone.xtile1.xr1c2.q1) v(xone.xtile1.xr1c2.q2) v(xone.xtile1.xr1c2.qn1) v(xone.xtile1.xr1c2.qn2) v(xone.xtile1.xr1c3.q1) v(xone.xtile1.xr1c3.q2) v(xone.xtile1.xr1c3.qn1) v(xone.xtile1.xr1c3.qn2) v(xone.xtile1.xr2c0.q1) v(xone.xtile1.xr2c0.q2) v(xone.xtile1.xr2c0.qn1) v(xone.xtile1.xr2c0.qn2) v(xone.xtile1.xr2c1.q1) v(xone.xtile1.xr2c1.q2) v(xone.xtile1.xr2c1.qn1) v(xone.xtile1.xr2c1.qn2) v(xone.xtile1.xr2c2.q1) v(xone.xtile1.xr2c2.q2) v(xone.xtile1.xr2c2.qn1) v(xone.xtile1.xr2c2.qn2) v(xone.xtile1.xr2c3.q1) v(xone.xtile1.xr2c3.q2) v(xone.xtile1.xr2c3.qn1) v(xone.xtile1.xr2c3.qn2) v(xone.xtile1.xr3c0.q1) v(xone.xtile1.xr3c0.q2) v(xone.xtile1.xr3c0.qn1) v(xone.xtile1.xr3c0.qn2) v(xone.xtile1.xr3c1.q1) v(xone.xtile1.xr3c1.q2) v(xone.xtile1.xr3c1.qn1) v(xone.xtile1.xr3c1.qn2) v(xone.xtile1.xr3c2.q1) v(xone.xtile1.xr3c2.q2) v(xone.xtile1.xr3c2.qn1) v(xone.xtile1.xr3c2.qn2) v(xone.xtile1.xr3c3.q1) v(xone.xtile1.xr3c3.q2) v(xone.xtile1.xr3c3.qn1) v(xone.xtile1.xr3c3.qn2) v(xone.xtile2.xr0c0.q1) v(xone.xtile2.xr0c0.q2) v(xone.xtile2.xr0c0.qn1) v(xone.xtile2.xr0c0.qn2) v(xone.xtile2.xr0c1.q1) v(xone.xtile2.xr0c1.q2) v(xone.xtile2.xr0c1.qn1) v(xone.xtile2.xr0c1.qn2) v(xone.xtile2.xr0c2.q1) v(xone.xtile2.xr0c2.q2) v(xone.xtile2.xr0c2.qn1) v(xone.xtile2.xr0c2.qn2) v(xone.xtile2.xr0c3.q1) v(xone.xtile2.xr0c3.q2) v(xone.xtile2.xr0c3.qn1) v(xone.xtile2.xr0c3.qn2) v(xone.xtile2.xr1c0.q1) v(xone.xtile2.xr1c0.q2) v(xone.xtile2.xr1c0.qn1) v(xone.xtile2.xr1c0.qn2) v(xone.xtile2.xr1c1.q1) v(xone.xtile2.xr1c1.q2) v(xone.xtile2.xr1c1.qn1) v(xone.xtile2.xr1c1.qn2) v(xone.xtile2.xr1c2.q1) v(xone.xtile2.xr1c2.q2) v(xone.xtile2.xr1c2.qn1) v(xone.xtile2.xr1c2.qn2) v(xone.xtile2.xr1c3.q1) v(xone.xtile2.xr1c3.q2) v(xone.xtile2.xr1c3.qn1) v(xone.xtile2.xr1c3.qn2) v(xone.xtile2.xr2c0.q1) v(xone.xtile2.xr2c0.q2) v(xone.xtile2.xr2c0.qn1) v(xone.xtile2.xr2c0.qn2) v(xone.xtile2.xr2c1.q1) v(xone.xtile2.xr2c1.q2) v(xone.xtile2.xr2c1.qn1) v(xone.xtile2.xr2c1.qn2) v(xone.xtile2.xr2c2.q1) v(xone.xtile2.xr2c2.q2) v(xone.xtile2.xr2c2.qn1) v(xone.xtile2.xr2c2.qn2) v(xone.xtile2.xr2c3.q1) v(xone.xtile2.xr2c3.q2) v(xone.xtile2.xr2c3.qn1) v(xone.xtile2.xr2c3.qn2) v(xone.xtile2.xr3c0.q1) v(xone.xtile2.xr3c0.q2) v(xone.xtile2.xr3c0.qn1) v(xone.xtile2.xr3c0.qn2) v(xone.xtile2.xr3c1.q1) v(xone.xtile2.xr3c1.q2) v(xone.xtile2.xr3c1.qn1) v(xone.xtile2.xr3c1.qn2) v(xone.xtile2.xr3c2.q1) v(xone.xtile2.xr3c2.q2) v(xone.xtile2.xr3c2.qn1) v(xone.xtile2.xr3c2.qn2) v(xone.xtile2.xr3c3.q1) v(xone.xtile2.xr3c3.q2) v(xone.xtile2.xr3c3.qn1) v(xone.xtile2.xr3c3.qn2) v(xone.xtile3.xr0c0.q1) v(xone.xtile3.xr0c0.q2) v(xone.xtile3.xr0c0.qn1) v(xone.xtile3.xr0c0.qn2) v(xone.xtile3.xr0c1.q1) v(xone.xtile3.xr0c1.q2) v(xone.xtile3.xr0c1.qn1) v(xone.xtile3.xr0c1.qn2) v(xone.xtile3.xr0c2.q1) v(xone.xtile3.xr0c2.q2) v(xone.xtile3.xr0c2.qn1) v(xone.xtile3.xr0c2.qn2) v(xone.xtile3.xr0c3.q1) v(xone.xtile3.xr0c3.q2) v(xone.xtile3.xr0c3.qn1) v(xone.xtile3.xr0c3.qn2) v(xone.xtile3.xr1c0.q1) v(xone.xtile3.xr1c0.q2) v(xone.xtile3.xr1c0.qn1) v(xone.xtile3.xr1c0.qn2) v(xone.xtile3.xr1c1.q1) v(xone.xtile3.xr1c1.q2) v(xone.xtile3.xr1c1.qn1) v(xone.xtile3.xr1c1.qn2) v(xone.xtile3.xr1c2.q1) v(xone.xtile3.xr1c2.q2) v(xone.xtile3.xr1c2.qn1) v(xone.xtile3.xr1c2.qn2) v(xone.xtile3.xr1c3.q1) v(xone.xtile3.xr1c3.q2) v(xone.xtile3.xr1c3.qn1) v(xone.xtile3.xr1c3.qn2) v(xone.xtile3.xr2c0.q1) v(xone.xtile3.xr2c0.q2) v(xone.xtile3.xr2c0.qn1) v(xone.xtile3.xr2c0.qn2) v(xone.xtile3.xr2c1.q1) v(xone.xtile3.xr2c1.q2) v(xone.xtile3.xr2c1.qn1) v(xone.xtile3.xr2c1.qn2) v(xone.xtile3.xr2c2.q1) v(xone.xtile3.xr2c2.q2) v(xone.xtile3.xr2c2.qn1) v(xone.xtile3.xr2c2.qn2) v(xone.xtile3.xr2c3.q1) v(xone.xtile3.xr2c3.q2) v(xone.xtile3.xr2c3.qn1) v(xone.xtile3.xr2c3.qn2) v(xone.xtile3.xr3c0.q1) v(xone.xtile3.xr3c0.q2) v(xone.xtile3.xr3c0.qn1) v(xone.xtile3.xr3c0.qn2) v(xone.xtile3.xr3c1.q1) v(xone.xtile3.xr3c1.q2) v(xone.xtile3.xr3c1.qn1) v(xone.xtile3.xr3c1.qn2) v(xone.xtile3.xr3c2.q1) v(xone.xtile3.xr3c2.q2) v(xone.xtile3.xr3c2.qn1) v(xone.xtile3.xr3c2.qn2) v(xone.xtile3.xr3c3.q1) v(xone.xtile3.xr3c3.q2) v(xone.xtile3.xr3c3.qn1) v(xone.xtile3.xr3c3.qn2)
quit
.endc

.end

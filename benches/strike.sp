Lilkeep single-node strike bench

* One tile on its column periphery, with the other 12 rows and columns as loads
.include $ROOT/build/strike/schedule.inc

* Tile
Xtile wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 rbl0 rbl1 rbl2 rbl3 pre_n vddp vdd 0 lk_tile

* Column periphery: the rest of the precharge, driver held idle, latch
Xpre0_1 pre_n rbl0 vddp vdd lk_precharge
Xpre0_2 pre_n rbl0 vddp vdd lk_precharge
Xpre0_3 pre_n rbl0 vddp vdd lk_precharge
Xdriver0 data wde bl0 blb0 vdd 0 lk_write_driver
Xsense0 rbl0 vref sae 0 dout0 vdd vdd 0 lk_sense
Cdout0 dout0 0 10f
Xpre1_1 pre_n rbl1 vddp vdd lk_precharge
Xpre1_2 pre_n rbl1 vddp vdd lk_precharge
Xpre1_3 pre_n rbl1 vddp vdd lk_precharge
Xdriver1 data wde bl1 blb1 vdd 0 lk_write_driver
Xsense1 rbl1 vref sae 0 dout1 vdd vdd 0 lk_sense
Cdout1 dout1 0 10f
Xpre2_1 pre_n rbl2 vddp vdd lk_precharge
Xpre2_2 pre_n rbl2 vddp vdd lk_precharge
Xpre2_3 pre_n rbl2 vddp vdd lk_precharge
Xdriver2 data wde bl2 blb2 vdd 0 lk_write_driver
Xsense2 rbl2 vref sae 0 dout2 vdd vdd 0 lk_sense
Cdout2 dout2 0 10f
Xpre3_1 pre_n rbl3 vddp vdd lk_precharge
Xpre3_2 pre_n rbl3 vddp vdd lk_precharge
Xpre3_3 pre_n rbl3 vddp vdd lk_precharge
Xdriver3 data wde bl3 blb3 vdd 0 lk_write_driver
Xsense3 rbl3 vref sae 0 dout3 vdd vdd 0 lk_sense
Cdout3 dout3 0 10f

* Other 12 cells of each column: access and read-port drains, and their wire at the extracted
* tile's figures per cell (1.95 fF on BL, 1.87 fF on BLB, 0.94 fF on RBL)
Xload_bl0 bl0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_blb0 blb0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_rbl0 rbl0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_bl0 bl0 0 23.4f
Cwire_blb0 blb0 0 22.4f
Cwire_rbl0 rbl0 0 11.3f
Xload_bl1 bl1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_blb1 blb1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_rbl1 rbl1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_bl1 bl1 0 23.4f
Cwire_blb1 blb1 0 22.4f
Cwire_rbl1 rbl1 0 11.3f
Xload_bl2 bl2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_blb2 blb2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_rbl2 rbl2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_bl2 bl2 0 23.4f
Cwire_blb2 blb2 0 22.4f
Cwire_rbl2 rbl2 0 11.3f
Xload_bl3 bl3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_blb3 blb3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_rbl3 rbl3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_bl3 bl3 0 23.4f
Cwire_blb3 blb3 0 22.4f
Cwire_rbl3 rbl3 0 11.3f

* Other 12 cells of each row: access and read-port gates, and their wire at the extracted
* tile's figures per cell (3.24 fF on WWL, 1.62 fF on RWL)
Xload_wwl0 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
Xload_rwl0 0 rwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_wwl0 wwl0 0 38.9f
Cwire_rwl0 rwl0 0 19.4f
Xload_wwl1 0 wwl1 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
Xload_rwl1 0 rwl1 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_wwl1 wwl1 0 38.9f
Cwire_rwl1 rwl1 0 19.4f
Xload_wwl2 0 wwl2 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
Xload_rwl2 0 rwl2 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_wwl2 wwl2 0 38.9f
Cwire_rwl2 rwl2 0 19.4f
Xload_wwl3 0 wwl3 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
Xload_rwl3 0 rwl3 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_wwl3 wwl3 0 38.9f
Cwire_rwl3 rwl3 0 19.4f

* Supply and reference
Vdd vdd 0 {vdd}

* Switched precharge rail, collapsed through the 16 slots of hold cases in retention
* It falls and rises in the last 1.5 ns of the slot before, after that slot's strike current has ended.
.param retain_start = {2n + 16*4n} retain_stop = {2n + 32*4n}
Vvddp vddp 0 pwl(0 {vdd} {retain_start - 1.5n} {vdd} {retain_start - 0.5n} 0 {retain_stop - 1.5n} 0 {retain_stop - 0.5n} {vdd})
Vref vref_source 0 {0.65*vdd}
Rref vref_source vref 5k
XCref vref 0 cap_cmim w=20u l=20u

* Wordlines and driver inputs, idle or from the schedule, through 500 Ohm
Rwwl0 wwl0 0 500
Rrwl0 rwl0_source rwl0 500
Rwwl1 wwl1 0 500
Rrwl1 rwl1_source rwl1 500
Rwwl2 wwl2 0 500
Rrwl2 rwl2_source rwl2 500
Rwwl3 wwl3 0 500
Rrwl3 rwl3_source rwl3 500
Rdata data 0 500
Rwde wde 0 500

* Precharge and sense enable, every slot from the first read case on
.param first_read = {2n + 32*4n}
Vpre pre_source 0 pulse(0 {vdd} {first_read + 0.15n} 50p 50p {6n - 50p} 8n)
Rpre pre_source pre_n 500
Vsae sae_source 0 pulse(0 {vdd} {first_read + 4.35n} 50p 50p {2n - 50p} 8n)
Rsae sae_source sae 500

* Stored pattern: (row + column) odd holds 1
.ic v(xtile.xr0c0.q1)=0 v(xtile.xr0c0.qn1)={vdd} v(xtile.xr0c0.q2)=0 v(xtile.xr0c0.qn2)={vdd}
.ic v(xtile.xr0c1.q1)={vdd} v(xtile.xr0c1.qn1)=0 v(xtile.xr0c1.q2)={vdd} v(xtile.xr0c1.qn2)=0
.ic v(xtile.xr0c2.q1)=0 v(xtile.xr0c2.qn1)={vdd} v(xtile.xr0c2.q2)=0 v(xtile.xr0c2.qn2)={vdd}
.ic v(xtile.xr0c3.q1)={vdd} v(xtile.xr0c3.qn1)=0 v(xtile.xr0c3.q2)={vdd} v(xtile.xr0c3.qn2)=0
.ic v(xtile.xr1c0.q1)={vdd} v(xtile.xr1c0.qn1)=0 v(xtile.xr1c0.q2)={vdd} v(xtile.xr1c0.qn2)=0
.ic v(xtile.xr1c1.q1)=0 v(xtile.xr1c1.qn1)={vdd} v(xtile.xr1c1.q2)=0 v(xtile.xr1c1.qn2)={vdd}
.ic v(xtile.xr1c2.q1)={vdd} v(xtile.xr1c2.qn1)=0 v(xtile.xr1c2.q2)={vdd} v(xtile.xr1c2.qn2)=0
.ic v(xtile.xr1c3.q1)=0 v(xtile.xr1c3.qn1)={vdd} v(xtile.xr1c3.q2)=0 v(xtile.xr1c3.qn2)={vdd}
.ic v(xtile.xr2c0.q1)=0 v(xtile.xr2c0.qn1)={vdd} v(xtile.xr2c0.q2)=0 v(xtile.xr2c0.qn2)={vdd}
.ic v(xtile.xr2c1.q1)={vdd} v(xtile.xr2c1.qn1)=0 v(xtile.xr2c1.q2)={vdd} v(xtile.xr2c1.qn2)=0
.ic v(xtile.xr2c2.q1)=0 v(xtile.xr2c2.qn1)={vdd} v(xtile.xr2c2.q2)=0 v(xtile.xr2c2.qn2)={vdd}
.ic v(xtile.xr2c3.q1)={vdd} v(xtile.xr2c3.qn1)=0 v(xtile.xr2c3.q2)={vdd} v(xtile.xr2c3.qn2)=0
.ic v(xtile.xr3c0.q1)={vdd} v(xtile.xr3c0.qn1)=0 v(xtile.xr3c0.q2)={vdd} v(xtile.xr3c0.qn2)=0
.ic v(xtile.xr3c1.q1)=0 v(xtile.xr3c1.qn1)={vdd} v(xtile.xr3c1.q2)=0 v(xtile.xr3c1.qn2)={vdd}
.ic v(xtile.xr3c2.q1)={vdd} v(xtile.xr3c2.qn1)=0 v(xtile.xr3c2.q2)={vdd} v(xtile.xr3c2.qn2)=0
.ic v(xtile.xr3c3.q1)=0 v(xtile.xr3c3.qn1)={vdd} v(xtile.xr3c3.q2)=0 v(xtile.xr3c3.qn2)={vdd}

* Solver settings
* The run counts upsets and meters each strike's charge, so it takes the slice benches'
* reltol of 1e-3 with KLU, and its operating point goes straight to gmin stepping. With the
* graded strike sources this took 89 s at tt against 120 s at reltol 1e-4 without KLU.
.option klu reltol=1e-3 noopiter
.tran 10p 290n 0 100p

.control
set wr_singlescale
set wr_vecnames
save i(vstrike_xr1c1_q1_up) i(vstrike_xr1c1_q1_down) i(vstrike_xr1c1_qn1_up) i(vstrike_xr1c1_qn1_down) i(vstrike_xr1c1_q2_up) i(vstrike_xr1c1_q2_down) i(vstrike_xr1c1_qn2_up) i(vstrike_xr1c1_qn2_down)
save i(vstrike_xr1c2_q1_up) i(vstrike_xr1c2_q1_down) i(vstrike_xr1c2_qn1_up) i(vstrike_xr1c2_qn1_down) i(vstrike_xr1c2_q2_up) i(vstrike_xr1c2_q2_down) i(vstrike_xr1c2_qn2_up) i(vstrike_xr1c2_qn2_down)
save v(xtile.xr1c1.q1) v(xtile.xr1c1.qn1) v(xtile.xr1c1.q2) v(xtile.xr1c1.qn2) v(xtile.xr1c2.q1) v(xtile.xr1c2.qn1) v(xtile.xr1c2.q2) v(xtile.xr1c2.qn2)
save v(dout0) v(xsense0.set_n) v(xsense0.reset_n) v(dout1) v(xsense1.set_n) v(xsense1.reset_n) v(dout2) v(xsense2.set_n) v(xsense2.reset_n) v(dout3) v(xsense3.set_n) v(xsense3.reset_n)
run
wrdata strike.txt i(vstrike_xr1c1_q1_up) i(vstrike_xr1c1_q1_down) i(vstrike_xr1c1_qn1_up) i(vstrike_xr1c1_qn1_down) i(vstrike_xr1c1_q2_up) i(vstrike_xr1c1_q2_down) i(vstrike_xr1c1_qn2_up) i(vstrike_xr1c1_qn2_down) i(vstrike_xr1c2_q1_up) i(vstrike_xr1c2_q1_down) i(vstrike_xr1c2_qn1_up) i(vstrike_xr1c2_qn1_down) i(vstrike_xr1c2_q2_up) i(vstrike_xr1c2_q2_down) i(vstrike_xr1c2_qn2_up) i(vstrike_xr1c2_qn2_down) v(xtile.xr1c1.q1) v(xtile.xr1c1.qn1) v(xtile.xr1c1.q2) v(xtile.xr1c1.qn2) v(xtile.xr1c2.q1) v(xtile.xr1c2.qn1) v(xtile.xr1c2.q2) v(xtile.xr1c2.qn2) v(dout0) v(xsense0.set_n) v(xsense0.reset_n) v(dout1) v(xsense1.set_n) v(xsense1.reset_n) v(dout2) v(xsense2.set_n) v(xsense2.reset_n) v(dout3) v(xsense3.set_n) v(xsense3.reset_n)
.endc

.end

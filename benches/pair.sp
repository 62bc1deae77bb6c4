Lilkeep sensitive pair strike bench

* One tile on its column periphery, idle, with the other 12 rows and columns as loads.
* measure/pair.py adds the strike sources, the run length and the output table.
* Tile
Xtile wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 rbl0 rbl1 rbl2 rbl3 pre_n vdd vdd 0 lk_tile

* Column periphery: the rest of the precharge and the idle write drivers
Xpre0_1 pre_n rbl0 vdd vdd lk_precharge
Xpre0_2 pre_n rbl0 vdd vdd lk_precharge
Xpre0_3 pre_n rbl0 vdd vdd lk_precharge
Xdriver0 data wde bl0 blb0 vdd 0 lk_write_driver
Xpre1_1 pre_n rbl1 vdd vdd lk_precharge
Xpre1_2 pre_n rbl1 vdd vdd lk_precharge
Xpre1_3 pre_n rbl1 vdd vdd lk_precharge
Xdriver1 data wde bl1 blb1 vdd 0 lk_write_driver
Xpre2_1 pre_n rbl2 vdd vdd lk_precharge
Xpre2_2 pre_n rbl2 vdd vdd lk_precharge
Xpre2_3 pre_n rbl2 vdd vdd lk_precharge
Xdriver2 data wde bl2 blb2 vdd 0 lk_write_driver
Xpre3_1 pre_n rbl3 vdd vdd lk_precharge
Xpre3_2 pre_n rbl3 vdd vdd lk_precharge
Xpre3_3 pre_n rbl3 vdd vdd lk_precharge
Xdriver3 data wde bl3 blb3 vdd 0 lk_write_driver

* Other 12 cells of each column and row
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

* Supply, and idle inputs through 500 Ohm
Vdd vdd 0 {vdd}
Rwwl0 wwl0 0 500
Rrwl0 rwl0 0 500
Rwwl1 wwl1 0 500
Rrwl1 rwl1 0 500
Rwwl2 wwl2 0 500
Rrwl2 rwl2 0 500
Rwwl3 wwl3 0 500
Rrwl3 rwl3 0 500
Rdata data 0 500
Rwde wde 0 500
Rpre pre_n 0 500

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

.end

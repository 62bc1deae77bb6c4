Lilkeep write of the far tile cell

Vdd vdd 0 {vdd}

* Tile under test
* Cell r3c3 is written, the cell of the tile farthest from the write driver and from the
* wordline's source.
Xtile wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 rbl0 rbl1 rbl2 rbl3 pre_n vdd vdd 0 lk_tile

* Rest of each column
* Twelve more cells put 24 access drains on each bitline, since every cell has two
* per line. The lumped wire is that of 12 cells at the extracted tile's figures per cell
* (1.95 fF on BL, 1.87 fF on BLB).
Xbl0 bl0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xbl1 bl1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xbl2 bl2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xbl3 bl3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xblb0 blb0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xblb1 blb1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xblb2 blb2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xblb3 blb3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
* Wire of the 12 lumped cells at the extracted per-cell figures, plain C
Cbl0 bl0 0 23.4f
Cbl1 bl1 0 23.4f
Cbl2 bl2 0 23.4f
Cbl3 bl3 0 23.4f
Cblb0 blb0 0 22.4f
Cblb1 blb1 0 22.4f
Cblb2 blb2 0 22.4f
Cblb3 blb3 0 22.4f

* Rest of the written row
* Twelve more cells of four access gates each, and their wire at 3.24 fF a cell (plain C)
Xwwl 0 wwl3 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
Cwwl wwl3 0 38.9f

* Write drivers
Xdrv0 d0 wde bl0 blb0 vdd 0 lk_write_driver
Xdrv1 d1 wde bl1 blb1 vdd 0 lk_write_driver
Xdrv2 d2 wde bl2 blb2 vdd 0 lk_write_driver
Xdrv3 d3 wde bl3 blb3 vdd 0 lk_write_driver

* Data, enable and precharge
* Write 0 over the stored 1 from edge 0 at 1 ns, then write 1 from edge 0 at 9 ns.
* The second write starts from what the first left, which is the opposite state
* whenever the first write passed.
Vd d_source 0 PWL(0 0 9n 0 9.05n {vdd})
Rd0 d_source d0 500
Rd1 d_source d1 500
Rd2 d_source d2 500
Rd3 d_source d3 500
Vwde wde_source 0 PWL(0 0 1n 0 1.05n {vdd} 7n {vdd} 7.05n 0 9n 0 9.05n {vdd} 15n {vdd} 15.05n 0)
Rwde wde_source wde 500
Rpre wde_source pre_n 500

* Word lines
Vwwl wwl_source 0 PWL(0 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 11n 0 11.05n {vdd} 13n {vdd} 13.05n 0)
Rwwl3 wwl_source wwl3 500
Rwwl0 wwl0 0 500
Rwwl1 wwl1 0 500
Rwwl2 wwl2 0 500
Rrwl0 rwl0 0 500
Rrwl1 rwl1 0 500
Rrwl2 rwl2 0 500
Rrwl3 rwl3 0 500

* Start states
* Row 3 holds 1 ahead of the first write, rows 0 to 2 alternate
.ic v(xtile.xr0c0.q1)=0 v(xtile.xr0c0.q2)=0 v(xtile.xr0c0.qn1)={vdd} v(xtile.xr0c0.qn2)={vdd}
.ic v(xtile.xr0c1.q1)=0 v(xtile.xr0c1.q2)=0 v(xtile.xr0c1.qn1)={vdd} v(xtile.xr0c1.qn2)={vdd}
.ic v(xtile.xr0c2.q1)=0 v(xtile.xr0c2.q2)=0 v(xtile.xr0c2.qn1)={vdd} v(xtile.xr0c2.qn2)={vdd}
.ic v(xtile.xr0c3.q1)=0 v(xtile.xr0c3.q2)=0 v(xtile.xr0c3.qn1)={vdd} v(xtile.xr0c3.qn2)={vdd}
.ic v(xtile.xr1c0.q1)={vdd} v(xtile.xr1c0.q2)={vdd} v(xtile.xr1c0.qn1)=0 v(xtile.xr1c0.qn2)=0
.ic v(xtile.xr1c1.q1)={vdd} v(xtile.xr1c1.q2)={vdd} v(xtile.xr1c1.qn1)=0 v(xtile.xr1c1.qn2)=0
.ic v(xtile.xr1c2.q1)={vdd} v(xtile.xr1c2.q2)={vdd} v(xtile.xr1c2.qn1)=0 v(xtile.xr1c2.qn2)=0
.ic v(xtile.xr1c3.q1)={vdd} v(xtile.xr1c3.q2)={vdd} v(xtile.xr1c3.qn1)=0 v(xtile.xr1c3.qn2)=0
.ic v(xtile.xr2c0.q1)=0 v(xtile.xr2c0.q2)=0 v(xtile.xr2c0.qn1)={vdd} v(xtile.xr2c0.qn2)={vdd}
.ic v(xtile.xr2c1.q1)=0 v(xtile.xr2c1.q2)=0 v(xtile.xr2c1.qn1)={vdd} v(xtile.xr2c1.qn2)={vdd}
.ic v(xtile.xr2c2.q1)=0 v(xtile.xr2c2.q2)=0 v(xtile.xr2c2.qn1)={vdd} v(xtile.xr2c2.qn2)={vdd}
.ic v(xtile.xr2c3.q1)=0 v(xtile.xr2c3.q2)=0 v(xtile.xr2c3.qn1)={vdd} v(xtile.xr2c3.qn2)={vdd}
.ic v(xtile.xr3c0.q1)={vdd} v(xtile.xr3c0.q2)={vdd} v(xtile.xr3c0.qn1)=0 v(xtile.xr3c0.qn2)=0
.ic v(xtile.xr3c1.q1)={vdd} v(xtile.xr3c1.q2)={vdd} v(xtile.xr3c1.qn1)=0 v(xtile.xr3c1.qn2)=0
.ic v(xtile.xr3c2.q1)={vdd} v(xtile.xr3c2.q2)={vdd} v(xtile.xr3c2.qn1)=0 v(xtile.xr3c2.qn2)=0
.ic v(xtile.xr3c3.q1)={vdd} v(xtile.xr3c3.q2)={vdd} v(xtile.xr3c3.qn1)=0 v(xtile.xr3c3.qn2)=0

.control
save v(vdd) v(wwl3) v(d3) v(xtile.xr3c3.q1) v(xtile.xr3c3.q2) v(xtile.xr3c3.qn1) v(xtile.xr3c3.qn2)
tran 10p 17.5n 0 250p

* Write the table for the post script
let vdd = v(vdd)
let wwl = v(wwl3)
let d = v(d3)
let q1 = v(xtile.xr3c3.q1)
let q2 = v(xtile.xr3c3.q2)
let qn1 = v(xtile.xr3c3.qn1)
let qn2 = v(xtile.xr3c3.qn2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata write.txt vdd wwl d q1 q2 qn1 qn2
rusage totcputime
quit
.endc

.end

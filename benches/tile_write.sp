Lilkeep write of the far cell of one tile

Vdd vdd 0 {vdd}

* Tile under test
* Cell r3c3 is written because it sits at the far end of its bitlines and of its
* word line from their drivers.
Xtile wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 rbl0 rbl1 rbl2 rbl3 pre_n vdd vdd 0 lk_tile

* Bitlines, driven as the write driver drives them
* Write 0 over the stored 1 from edge 0 at 1 ns, then write 1 from edge 0 at 9 ns.
* Each bitline is high only while its data is and WDE is high, and held low otherwise.
Vbl bl_source 0 PWL(0 0 9n 0 9.05n {vdd} 15n {vdd} 15.05n 0)
Vblb blb_source 0 PWL(0 0 1n 0 1.05n {vdd} 7n {vdd} 7.05n 0)
Rbl0 bl_source bl0 500
Rbl1 bl_source bl1 500
Rbl2 bl_source bl2 500
Rbl3 bl_source bl3 500
Rblb0 blb_source blb0 500
Rblb1 blb_source blb1 500
Rblb2 blb_source blb2 500
Rblb3 blb_source blb3 500

* Precharge off while the bitlines are driven
Vpre pre_source 0 PWL(0 0 1n 0 1.05n {vdd} 7n {vdd} 7.05n 0 9n 0 9.05n {vdd} 15n {vdd} 15.05n 0)
Rpre pre_source pre_n 500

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
save v(vdd) v(wwl3) v(bl_source) v(xtile.xr3c3.q1) v(xtile.xr3c3.q2) v(xtile.xr3c3.qn1) v(xtile.xr3c3.qn2)
tran 10p 17.5n 0 100p

* Write the table for the post script
let vdd = v(vdd)
let wwl = v(wwl3)
let d = v(bl_source)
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

Lilkeep reset bench: resets and a SLEEP inside accesses

* The sequencer behind the power switch, the decoder, the write drivers of columns 12 to 15
* and two tiles of those columns, rows 0 to 3 and 12 to 15. Rows 0, 1, 14 and 15 are judged.
* The rest of the array is loads.
.include $ROOT/build/reset/schedule.inc

* Supply and clock, rising edges at 1 ns + k 2 ns
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
Rclk clk_source clk 500

* Power switch and sequencer
Xswitch sleep busy_ctrl iso_early iso_late vddp_ok busy vdd vddp 0 lk_power_switch
Cbusy busy 0 10f
Ciso_early iso_early 0 10f
Ciso_late iso_late 0 40f
Xctrl clk rst_n vddp_ok cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pre_n wen_ctrl ren_window sae_window wde_ctrl a_q_ctrl0 a_q_ctrl1 a_q_ctrl2 a_q_ctrl3
+ d_q_ctrl0 d_q_ctrl1 d_q_ctrl2 d_q_ctrl3 d_q_ctrl4 d_q_ctrl5 d_q_ctrl6 d_q_ctrl7 d_q_ctrl8 d_q_ctrl9 d_q_ctrl10 d_q_ctrl11 d_q_ctrl12 d_q_ctrl13 d_q_ctrl14 d_q_ctrl15 busy_ctrl vddp 0 lk_ctrl

* REN's firing gate, sized as in the macro
* The bench holds no sense latch, so the SAE window carries only its wire.
Xfire_ren clk ren_window ren_fire vddp 0 lk_fire ws=1u wn=0.6u wp=2u
Cren_window ren_window 0 5f
Csae_window sae_window 0 5f
Cren_fire ren_fire 0 5f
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

* Clamps, sized as in the macro
Xclamp_wen wen_ctrl iso_early wen vdd 0 lk_clamp wg=0.6u wn=1u wp=2u
Xclamp_ren ren_fire iso_early ren vdd 0 lk_clamp wg=1u wn=2u wp=4u
Xclamp_a0 a_q_ctrl0 iso_late a_q0 vdd 0 lk_clamp
Xclamp_a1 a_q_ctrl1 iso_late a_q1 vdd 0 lk_clamp
Xclamp_a2 a_q_ctrl2 iso_late a_q2 vdd 0 lk_clamp
Xclamp_a3 a_q_ctrl3 iso_late a_q3 vdd 0 lk_clamp
Xclamp_wde wde_ctrl iso_late wde vdd 0 lk_clamp wg=0.6u wn=1u wp=2u

* Row decoder
Xdecoder a_q0 a_q1 a_q2 a_q3 wen ren
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 lk_decoder

* Write drivers of columns 12 to 15, and the gates of the other 12 on WDE
Xclamp_d12 d_q_ctrl12 iso_late d_q12 vdd 0 lk_clamp
Xdriver12 d_q12 wde bl12 blb12 vdd 0 lk_write_driver
Xclamp_d13 d_q_ctrl13 iso_late d_q13 vdd 0 lk_clamp
Xdriver13 d_q13 wde bl13 blb13 vdd 0 lk_write_driver
Xclamp_d14 d_q_ctrl14 iso_late d_q14 vdd 0 lk_clamp
Xdriver14 d_q14 wde bl14 blb14 vdd 0 lk_write_driver
Xclamp_d15 d_q_ctrl15 iso_late d_q15 vdd 0 lk_clamp
Xdriver15 d_q15 wde bl15 blb15 vdd 0 lk_write_driver
Xload_wde_n 0 wde 0 0 sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_wde_p vdd wde vdd vdd sg13_lv_pmos w=0.3u l=0.35u m=24

* Precharge of columns 12 to 15 on VDDP, four quarters each
Xpre12_0 pre_n rbl12 vddp vdd lk_precharge
Xpre12_1 pre_n rbl12 vddp vdd lk_precharge
Xpre13_0 pre_n rbl13 vddp vdd lk_precharge
Xpre13_1 pre_n rbl13 vddp vdd lk_precharge
Xpre14_0 pre_n rbl14 vddp vdd lk_precharge
Xpre14_1 pre_n rbl14 vddp vdd lk_precharge
Xpre15_0 pre_n rbl15 vddp vdd lk_precharge
Xpre15_1 pre_n rbl15 vddp vdd lk_precharge

* Tiles of rows 0 to 3 and 12 to 15, each with a quarter of the columns' precharge
Xtile0 wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15
+ rbl12 rbl13 rbl14 rbl15 pre_n vddp vdd 0 lk_tile
Xtile3 wwl12 wwl13 wwl14 wwl15 rwl12 rwl13 rwl14 rwl15 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15
+ rbl12 rbl13 rbl14 rbl15 pre_n vddp vdd 0 lk_tile

* Wordline loads: access and read-port gates of the cells outside the tiles, and their wire
* at the extracted tile's figures (3.24 fF a cell on WWL, 1.62 fF on RWL). The tiles carry
* the wire of their own four cells.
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
Xload_wwl4 0 wwl4 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
Xload_rwl4 0 rwl4 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Cwire_wwl4 wwl4 0 51.8f
Cwire_rwl4 rwl4 0 25.9f
Xload_wwl5 0 wwl5 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
Xload_rwl5 0 rwl5 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Cwire_wwl5 wwl5 0 51.8f
Cwire_rwl5 rwl5 0 25.9f
Xload_wwl6 0 wwl6 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
Xload_rwl6 0 rwl6 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Cwire_wwl6 wwl6 0 51.8f
Cwire_rwl6 rwl6 0 25.9f
Xload_wwl7 0 wwl7 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
Xload_rwl7 0 rwl7 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Cwire_wwl7 wwl7 0 51.8f
Cwire_rwl7 rwl7 0 25.9f
Xload_wwl8 0 wwl8 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
Xload_rwl8 0 rwl8 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Cwire_wwl8 wwl8 0 51.8f
Cwire_rwl8 rwl8 0 25.9f
Xload_wwl9 0 wwl9 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
Xload_rwl9 0 rwl9 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Cwire_wwl9 wwl9 0 51.8f
Cwire_rwl9 rwl9 0 25.9f
Xload_wwl10 0 wwl10 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
Xload_rwl10 0 rwl10 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Cwire_wwl10 wwl10 0 51.8f
Cwire_rwl10 rwl10 0 25.9f
Xload_wwl11 0 wwl11 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
Xload_rwl11 0 rwl11 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Cwire_wwl11 wwl11 0 51.8f
Cwire_rwl11 rwl11 0 25.9f
Xload_wwl12 0 wwl12 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
Xload_rwl12 0 rwl12 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_wwl12 wwl12 0 38.9f
Cwire_rwl12 rwl12 0 19.4f
Xload_wwl13 0 wwl13 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
Xload_rwl13 0 rwl13 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_wwl13 wwl13 0 38.9f
Cwire_rwl13 rwl13 0 19.4f
Xload_wwl14 0 wwl14 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
Xload_rwl14 0 rwl14 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_wwl14 wwl14 0 38.9f
Cwire_rwl14 rwl14 0 19.4f
Xload_wwl15 0 wwl15 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
Xload_rwl15 0 rwl15 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_wwl15 wwl15 0 38.9f
Cwire_rwl15 rwl15 0 19.4f

* Bitline loads: drains of the 8 rows outside the tiles, and their wire at the extracted
* tile's figures (1.95 fF a cell on BL, 1.87 fF on BLB, 0.94 fF on RBL)
Xload_bl12 bl12 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Xload_blb12 blb12 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Xload_rbl12 rbl12 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=8
Cwire_bl12 bl12 0 15.6f
Cwire_blb12 blb12 0 15.0f
Cwire_rbl12 rbl12 0 7.5f
Xload_bl13 bl13 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Xload_blb13 blb13 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Xload_rbl13 rbl13 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=8
Cwire_bl13 bl13 0 15.6f
Cwire_blb13 blb13 0 15.0f
Cwire_rbl13 rbl13 0 7.5f
Xload_bl14 bl14 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Xload_blb14 blb14 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Xload_rbl14 rbl14 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=8
Cwire_bl14 bl14 0 15.6f
Cwire_blb14 blb14 0 15.0f
Cwire_rbl14 rbl14 0 7.5f
Xload_bl15 bl15 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Xload_blb15 blb15 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
Xload_rbl15 rbl15 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=8
Cwire_bl15 bl15 0 15.6f
Cwire_blb15 blb15 0 15.0f
Cwire_rbl15 rbl15 0 7.5f

* Start states, bit k of each word in column 12 + k
* Rows 2, 3, 12 and 13 hold words of their own and are not judged.
.ic v(xtile0.xr0c0.q1)={vdd} v(xtile0.xr0c0.q2)={vdd} v(xtile0.xr0c0.qn1)=0 v(xtile0.xr0c0.qn2)=0
.ic v(xtile0.xr0c1.q1)=0 v(xtile0.xr0c1.q2)=0 v(xtile0.xr0c1.qn1)={vdd} v(xtile0.xr0c1.qn2)={vdd}
.ic v(xtile0.xr0c2.q1)={vdd} v(xtile0.xr0c2.q2)={vdd} v(xtile0.xr0c2.qn1)=0 v(xtile0.xr0c2.qn2)=0
.ic v(xtile0.xr0c3.q1)=0 v(xtile0.xr0c3.q2)=0 v(xtile0.xr0c3.qn1)={vdd} v(xtile0.xr0c3.qn2)={vdd}
.ic v(xtile0.xr1c0.q1)=0 v(xtile0.xr1c0.q2)=0 v(xtile0.xr1c0.qn1)={vdd} v(xtile0.xr1c0.qn2)={vdd}
.ic v(xtile0.xr1c1.q1)={vdd} v(xtile0.xr1c1.q2)={vdd} v(xtile0.xr1c1.qn1)=0 v(xtile0.xr1c1.qn2)=0
.ic v(xtile0.xr1c2.q1)=0 v(xtile0.xr1c2.q2)=0 v(xtile0.xr1c2.qn1)={vdd} v(xtile0.xr1c2.qn2)={vdd}
.ic v(xtile0.xr1c3.q1)={vdd} v(xtile0.xr1c3.q2)={vdd} v(xtile0.xr1c3.qn1)=0 v(xtile0.xr1c3.qn2)=0
.ic v(xtile0.xr2c0.q1)=0 v(xtile0.xr2c0.q2)=0 v(xtile0.xr2c0.qn1)={vdd} v(xtile0.xr2c0.qn2)={vdd}
.ic v(xtile0.xr2c1.q1)={vdd} v(xtile0.xr2c1.q2)={vdd} v(xtile0.xr2c1.qn1)=0 v(xtile0.xr2c1.qn2)=0
.ic v(xtile0.xr2c2.q1)={vdd} v(xtile0.xr2c2.q2)={vdd} v(xtile0.xr2c2.qn1)=0 v(xtile0.xr2c2.qn2)=0
.ic v(xtile0.xr2c3.q1)=0 v(xtile0.xr2c3.q2)=0 v(xtile0.xr2c3.qn1)={vdd} v(xtile0.xr2c3.qn2)={vdd}
.ic v(xtile0.xr3c0.q1)={vdd} v(xtile0.xr3c0.q2)={vdd} v(xtile0.xr3c0.qn1)=0 v(xtile0.xr3c0.qn2)=0
.ic v(xtile0.xr3c1.q1)=0 v(xtile0.xr3c1.q2)=0 v(xtile0.xr3c1.qn1)={vdd} v(xtile0.xr3c1.qn2)={vdd}
.ic v(xtile0.xr3c2.q1)=0 v(xtile0.xr3c2.q2)=0 v(xtile0.xr3c2.qn1)={vdd} v(xtile0.xr3c2.qn2)={vdd}
.ic v(xtile0.xr3c3.q1)={vdd} v(xtile0.xr3c3.q2)={vdd} v(xtile0.xr3c3.qn1)=0 v(xtile0.xr3c3.qn2)=0
.ic v(xtile3.xr0c0.q1)=0 v(xtile3.xr0c0.q2)=0 v(xtile3.xr0c0.qn1)={vdd} v(xtile3.xr0c0.qn2)={vdd}
.ic v(xtile3.xr0c1.q1)=0 v(xtile3.xr0c1.q2)=0 v(xtile3.xr0c1.qn1)={vdd} v(xtile3.xr0c1.qn2)={vdd}
.ic v(xtile3.xr0c2.q1)={vdd} v(xtile3.xr0c2.q2)={vdd} v(xtile3.xr0c2.qn1)=0 v(xtile3.xr0c2.qn2)=0
.ic v(xtile3.xr0c3.q1)={vdd} v(xtile3.xr0c3.q2)={vdd} v(xtile3.xr0c3.qn1)=0 v(xtile3.xr0c3.qn2)=0
.ic v(xtile3.xr1c0.q1)={vdd} v(xtile3.xr1c0.q2)={vdd} v(xtile3.xr1c0.qn1)=0 v(xtile3.xr1c0.qn2)=0
.ic v(xtile3.xr1c1.q1)={vdd} v(xtile3.xr1c1.q2)={vdd} v(xtile3.xr1c1.qn1)=0 v(xtile3.xr1c1.qn2)=0
.ic v(xtile3.xr1c2.q1)=0 v(xtile3.xr1c2.q2)=0 v(xtile3.xr1c2.qn1)={vdd} v(xtile3.xr1c2.qn2)={vdd}
.ic v(xtile3.xr1c3.q1)=0 v(xtile3.xr1c3.q2)=0 v(xtile3.xr1c3.qn1)={vdd} v(xtile3.xr1c3.qn2)={vdd}
.ic v(xtile3.xr2c0.q1)={vdd} v(xtile3.xr2c0.q2)={vdd} v(xtile3.xr2c0.qn1)=0 v(xtile3.xr2c0.qn2)=0
.ic v(xtile3.xr2c1.q1)={vdd} v(xtile3.xr2c1.q2)={vdd} v(xtile3.xr2c1.qn1)=0 v(xtile3.xr2c1.qn2)=0
.ic v(xtile3.xr2c2.q1)=0 v(xtile3.xr2c2.q2)=0 v(xtile3.xr2c2.qn1)={vdd} v(xtile3.xr2c2.qn2)={vdd}
.ic v(xtile3.xr2c3.q1)=0 v(xtile3.xr2c3.q2)=0 v(xtile3.xr2c3.qn1)={vdd} v(xtile3.xr2c3.qn2)={vdd}
.ic v(xtile3.xr3c0.q1)={vdd} v(xtile3.xr3c0.q2)={vdd} v(xtile3.xr3c0.qn1)=0 v(xtile3.xr3c0.qn2)=0
.ic v(xtile3.xr3c1.q1)={vdd} v(xtile3.xr3c1.q2)={vdd} v(xtile3.xr3c1.qn1)=0 v(xtile3.xr3c1.qn2)=0
.ic v(xtile3.xr3c2.q1)={vdd} v(xtile3.xr3c2.q2)={vdd} v(xtile3.xr3c2.qn1)=0 v(xtile3.xr3c2.qn2)=0
.ic v(xtile3.xr3c3.q1)={vdd} v(xtile3.xr3c3.q2)={vdd} v(xtile3.xr3c3.qn1)=0 v(xtile3.xr3c3.qn2)=0

* Solver settings
* With gear integration the run at tt stopped with a time step too small 3.7 ns after a reset
* was released, once the wire loads of the extracted tile were in. Trapezoidal integration
* runs through it at tt and ss_cold, in less time than gear with a smaller step cap.
.option klu reltol=1e-3 method=trap
.tran 10p {stop} 0 100p

.control
set wr_singlescale
set wr_vecnames
save v(rst_n) v(sleep) v(busy) v(wde) v(vddp) v(iso_early) v(iso_late) v(wwl0) v(wwl1) v(wwl14) v(wwl15)
save v(xtile0.xr0c0.q1) v(xtile0.xr0c0.qn1) v(xtile0.xr0c0.q2) v(xtile0.xr0c0.qn2) v(xtile0.xr0c1.q1) v(xtile0.xr0c1.qn1) v(xtile0.xr0c1.q2) v(xtile0.xr0c1.qn2) v(xtile0.xr0c2.q1) v(xtile0.xr0c2.qn1) v(xtile0.xr0c2.q2) v(xtile0.xr0c2.qn2) v(xtile0.xr0c3.q1) v(xtile0.xr0c3.qn1) v(xtile0.xr0c3.q2) v(xtile0.xr0c3.qn2)
save v(xtile0.xr1c0.q1) v(xtile0.xr1c0.qn1) v(xtile0.xr1c0.q2) v(xtile0.xr1c0.qn2) v(xtile0.xr1c1.q1) v(xtile0.xr1c1.qn1) v(xtile0.xr1c1.q2) v(xtile0.xr1c1.qn2) v(xtile0.xr1c2.q1) v(xtile0.xr1c2.qn1) v(xtile0.xr1c2.q2) v(xtile0.xr1c2.qn2) v(xtile0.xr1c3.q1) v(xtile0.xr1c3.qn1) v(xtile0.xr1c3.q2) v(xtile0.xr1c3.qn2)
save v(xtile3.xr2c0.q1) v(xtile3.xr2c0.qn1) v(xtile3.xr2c0.q2) v(xtile3.xr2c0.qn2) v(xtile3.xr2c1.q1) v(xtile3.xr2c1.qn1) v(xtile3.xr2c1.q2) v(xtile3.xr2c1.qn2) v(xtile3.xr2c2.q1) v(xtile3.xr2c2.qn1) v(xtile3.xr2c2.q2) v(xtile3.xr2c2.qn2) v(xtile3.xr2c3.q1) v(xtile3.xr2c3.qn1) v(xtile3.xr2c3.q2) v(xtile3.xr2c3.qn2)
save v(xtile3.xr3c0.q1) v(xtile3.xr3c0.qn1) v(xtile3.xr3c0.q2) v(xtile3.xr3c0.qn2) v(xtile3.xr3c1.q1) v(xtile3.xr3c1.qn1) v(xtile3.xr3c1.q2) v(xtile3.xr3c1.qn2) v(xtile3.xr3c2.q1) v(xtile3.xr3c2.qn1) v(xtile3.xr3c2.q2) v(xtile3.xr3c2.qn2) v(xtile3.xr3c3.q1) v(xtile3.xr3c3.qn1) v(xtile3.xr3c3.q2) v(xtile3.xr3c3.qn2)
run
wrdata reset.txt v(rst_n) v(sleep) v(busy) v(wde) v(vddp) v(iso_early) v(iso_late) v(wwl0) v(wwl1) v(wwl14) v(wwl15) v(xtile0.xr0c0.q1) v(xtile0.xr0c0.qn1) v(xtile0.xr0c0.q2) v(xtile0.xr0c0.qn2) v(xtile0.xr0c1.q1) v(xtile0.xr0c1.qn1) v(xtile0.xr0c1.q2) v(xtile0.xr0c1.qn2) v(xtile0.xr0c2.q1) v(xtile0.xr0c2.qn1) v(xtile0.xr0c2.q2) v(xtile0.xr0c2.qn2) v(xtile0.xr0c3.q1) v(xtile0.xr0c3.qn1) v(xtile0.xr0c3.q2) v(xtile0.xr0c3.qn2) v(xtile0.xr1c0.q1) v(xtile0.xr1c0.qn1) v(xtile0.xr1c0.q2) v(xtile0.xr1c0.qn2) v(xtile0.xr1c1.q1) v(xtile0.xr1c1.qn1) v(xtile0.xr1c1.q2) v(xtile0.xr1c1.qn2) v(xtile0.xr1c2.q1) v(xtile0.xr1c2.qn1) v(xtile0.xr1c2.q2) v(xtile0.xr1c2.qn2) v(xtile0.xr1c3.q1) v(xtile0.xr1c3.qn1) v(xtile0.xr1c3.q2) v(xtile0.xr1c3.qn2) v(xtile3.xr2c0.q1) v(xtile3.xr2c0.qn1) v(xtile3.xr2c0.q2) v(xtile3.xr2c0.qn2) v(xtile3.xr2c1.q1) v(xtile3.xr2c1.qn1) v(xtile3.xr2c1.q2) v(xtile3.xr2c1.qn2) v(xtile3.xr2c2.q1) v(xtile3.xr2c2.qn1) v(xtile3.xr2c2.q2) v(xtile3.xr2c2.qn2) v(xtile3.xr2c3.q1) v(xtile3.xr2c3.qn1) v(xtile3.xr2c3.q2) v(xtile3.xr2c3.qn2) v(xtile3.xr3c0.q1) v(xtile3.xr3c0.qn1) v(xtile3.xr3c0.q2) v(xtile3.xr3c0.qn2) v(xtile3.xr3c1.q1) v(xtile3.xr3c1.qn1) v(xtile3.xr3c1.q2) v(xtile3.xr3c1.qn2) v(xtile3.xr3c2.q1) v(xtile3.xr3c2.qn1) v(xtile3.xr3c2.q2) v(xtile3.xr3c2.qn2) v(xtile3.xr3c3.q1) v(xtile3.xr3c3.qn1) v(xtile3.xr3c3.q2) v(xtile3.xr3c3.qn2)
.endc

.end

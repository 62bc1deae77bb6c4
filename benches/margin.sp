Lilkeep read margin of one column against its sense latch trip point

* Access timing
* The firing gates and lk_decoder time the read of row 0 from a 500 MHz clock, with edge 0 at
* 3 ns. The operating point holds the column in precharge.
.param tclk = 2n
.param edge = 50p
.param first_edge = {1.5*tclk}
.param pre_delay = 1.32n
.param window_delay = 1.16n
.param window_fall_delay = 1.15n
.param t_stop = {first_edge + 2*tclk + 1.8n}

* KLU cuts the CPU of the read, which carries the firing gates and decoder, by about a sixth.
* A shunt of 1 TOhm on every node lets the read's operating point converge, where sample 20
* at ss, 1.0 V, 85 C failed gmin stepping, source stepping and the transient operating point
* without it. At 1 pA it moves a floating RBL of 25 fF by about 12 uV in the 0.3 ns before SAE.
.option klu rshunt=1e12

* Trip point search
* Setting search to 1 reparses the deck without the firing gates and decoder for the trials.
.param search = 0
.param v_trial = {0.65*vdd}
.param t_pass_off = 0.8n
.param t_search_sae = 1.1n

* Supply and reference
* The MIM capacitor (0.30 pF) is 16 times one RBL of this netlist (about 20.7 fF by an AC
* probe), so the kick of 16 latches firing together moves VREF as far as the RBL.
vdd vdd 0 {vdd}
vref vref_src 0 {0.65*vdd}
rref vref_src vref 5k
xvref_cap vref 0 cap_cmim w=14u l=14u

* Tile, read in columns 0 and 1
xtile wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3
+ rbl0 rbl1 rbl2 rbl3 pre_n vdd vdd 0 lk_tile

* Rest of each tile column
* 12 more read port drains with their leakage (stored 0, so N9 on), three more precharge
* quarters and the wire of 12 cells at the extracted tile's 0.94 fF a cell
xrest0 rbl0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
xrest1 rbl1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
xrest2 rbl2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
xrest3 rbl3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
xpre0a pre_n rbl0 vdd vdd lk_precharge
xpre0b pre_n rbl0 vdd vdd lk_precharge
xpre0c pre_n rbl0 vdd vdd lk_precharge
xpre1a pre_n rbl1 vdd vdd lk_precharge
xpre1b pre_n rbl1 vdd vdd lk_precharge
xpre1c pre_n rbl1 vdd vdd lk_precharge
xpre2a pre_n rbl2 vdd vdd lk_precharge
xpre2b pre_n rbl2 vdd vdd lk_precharge
xpre2c pre_n rbl2 vdd vdd lk_precharge
xpre3a pre_n rbl3 vdd vdd lk_precharge
xpre3b pre_n rbl3 vdd vdd lk_precharge
xpre3c pre_n rbl3 vdd vdd lk_precharge
crest0 rbl0 0 11.3f
crest1 rbl1 0 11.3f
crest2 rbl2 0 11.3f
crest3 rbl3 0 11.3f

* Twelve more columns, lumped
* Each has 16 read port drains, its whole precharge and 16 cells of wire at 0.94 fF a cell.
xcol4  rbl4  0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xcol5  rbl5  0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xcol6  rbl6  0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xcol7  rbl7  0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xcol8  rbl8  0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xcol9  rbl9  0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xcol10 rbl10 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xcol11 rbl11 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xcol12 rbl12 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xcol13 rbl13 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xcol14 rbl14 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xcol15 rbl15 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
xpcol4  rbl4  pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xpcol5  rbl5  pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xpcol6  rbl6  pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xpcol7  rbl7  pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xpcol8  rbl8  pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xpcol9  rbl9  pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xpcol10 rbl10 pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xpcol11 rbl11 pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xpcol12 rbl12 pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xpcol13 rbl13 pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xpcol14 rbl14 pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xpcol15 rbl15 pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
ccol4  rbl4  0 15.0f
ccol5  rbl5  0 15.0f
ccol6  rbl6  0 15.0f
ccol7  rbl7  0 15.0f
ccol8  rbl8  0 15.0f
ccol9  rbl9  0 15.0f
ccol10 rbl10 0 15.0f
ccol11 rbl11 0 15.0f
ccol12 rbl12 0 15.0f
ccol13 rbl13 0 15.0f
ccol14 rbl14 0 15.0f
ccol15 rbl15 0 15.0f

* Sense latches on the common reference
xsense0  rbl0  vref sae 0 dout0  vdd vdd 0 lk_sense
xsense1  rbl1  vref sae 0 dout1  vdd vdd 0 lk_sense
xsense2  rbl2  vref sae 0 dout2  vdd vdd 0 lk_sense
xsense3  rbl3  vref sae 0 dout3  vdd vdd 0 lk_sense
xsense4  rbl4  vref sae 0 dout4  vdd vdd 0 lk_sense
xsense5  rbl5  vref sae 0 dout5  vdd vdd 0 lk_sense
xsense6  rbl6  vref sae 0 dout6  vdd vdd 0 lk_sense
xsense7  rbl7  vref sae 0 dout7  vdd vdd 0 lk_sense
xsense8  rbl8  vref sae 0 dout8  vdd vdd 0 lk_sense
xsense9  rbl9  vref sae 0 dout9  vdd vdd 0 lk_sense
xsense10 rbl10 vref sae 0 dout10 vdd vdd 0 lk_sense
xsense11 rbl11 vref sae 0 dout11 vdd vdd 0 lk_sense
xsense12 rbl12 vref sae 0 dout12 vdd vdd 0 lk_sense
xsense13 rbl13 vref sae 0 dout13 vdd vdd 0 lk_sense
xsense14 rbl14 vref sae 0 dout14 vdd vdd 0 lk_sense
xsense15 rbl15 vref sae 0 dout15 vdd vdd 0 lk_sense
cdout0  dout0  0 10f
cdout1  dout1  0 10f
cdout2  dout2  0 10f
cdout3  dout3  0 10f
cdout4  dout4  0 10f
cdout5  dout5  0 10f
cdout6  dout6  0 10f
cdout7  dout7  0 10f
cdout8  dout8  0 10f
cdout9  dout9  0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f

* Trial level for the search
* The transmission gate sets RBL0 and opens 0.3 ns before SAE, so RBL0 floats on its own
* capacitance while the latch fires. It stays off during the reads. Its gates swing from
* VDD - 1.5 V to 1.5 V in the search, because at 1.0 V and ss a rail-driven gate passes
* nothing between about 0.5 V and 0.65 V.
vtrial trial_src 0 {v_trial}
rtrial trial_src trial 500
xpass_n trial pass   rbl0 0   sg13_lv_nmos w=0.5u l=0.13u
xpass_p trial pass_n rbl0 vdd sg13_lv_pmos w=0.5u l=0.13u
rpass pass_src pass 500
rpass_n pass_n_src pass_n 500

* Idle bitlines, held low as by the write driver
rhold_bl0 0 bl0 500
rhold_bl1 0 bl1 500
rhold_bl2 0 bl2 500
rhold_bl3 0 bl3 500
rhold_blb0 0 blb0 500
rhold_blb1 0 blb1 500
rhold_blb2 0 blb2 500
rhold_blb3 0 blb3 500

* Read timed by the transistors
* Every kit device of the column and latches stands above this point. The trials reparse
* the deck without this branch and with the same seed, so the shared devices keep their
* mismatch only while they draw first.
.if (search == 0)

* Clock
vclk clk_src 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2 - edge} {tclk})
rclk clk_src clk 500

* Pass gate off
vpass pass_src 0 0
vpass_n pass_n_src 0 {vdd}

* Latch 1 starts reset
.ic v(xsense1.q)=0 v(xsense1.qb)={vdd}

* Sequencer outputs
* Sources stand for lk_ctrl, each moving after its edge by lk_ctrl's delay from the CLK pin at
* ss, 1.0 V (1.30 to 1.34 ns for PRE_N, 1.11 to 1.20 ns for the windows' rise and 1.12 to
* 1.18 ns for REN_EN's fall, routed netlist in the access slice, -20 C and 85 C). RWL and SAE
* rise with edges 1 and 2 through the firing gates, whose windows settle a cycle ahead, so
* these delays set no figure. REN_EN falls with edge 2, and RWL0 then falls after SAE has started.
* A read of row 0 holds A_Q, WEN, WDE and D_Q low, and only PRE_N, REN_EN and SAE_EN move.
vpre pre_src 0 pwl(0 0 {first_edge + pre_delay} 0 {first_edge + pre_delay + edge} {vdd})
rpre pre_src pre_n 500
vren_window ren_window_src 0 pwl(0 0 {first_edge + window_delay} 0 {first_edge + window_delay + edge} {vdd}
+ {first_edge + 2*tclk + window_fall_delay} {vdd} {first_edge + 2*tclk + window_fall_delay + edge} 0)
rren_window ren_window_src ren_window 500
vsae_window sae_window_src 0 pwl(0 0 {first_edge + tclk + window_delay} 0 {first_edge + tclk + window_delay + edge} {vdd})
rsae_window sae_window_src sae_window 500
rwen 0 wen 500
ra_q0 0 a_q0 500
ra_q1 0 a_q1 500
ra_q2 0 a_q2 500
ra_q3 0 a_q3 500

* Firing gates, REN's clamp and the wire, as in the macro
xfire_ren clk ren_window ren_fire vdd 0 lk_fire ws=1u wn=0.6u wp=2u
xfire_sae clk sae_window sae vdd 0 lk_fire ws=4u wn=3u wp=14u
xclamp_ren ren_fire 0 ren vdd 0 lk_clamp wg=1u wn=2u wp=4u
cclk_fire clk 0 10f
cren_window ren_window 0 5f
csae_window sae_window 0 5f
cren_fire ren_fire 0 5f
csae sae 0 40f
cpre_n pre_n 0 40f
cren ren 0 20f
cwen wen 0 20f
ca_q0 a_q0 0 15f
ca_q1 a_q1 0 15f
ca_q2 a_q2 0 15f
ca_q3 a_q3 0 15f

* Row decoder
xdecoder a_q0 a_q1 a_q2 a_q3 wen ren
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 lk_decoder

* Rest of rows 0 to 3
* Columns 4 to 15 as 48 access and 12 read-port gates, and 12 cells of wire at the extracted
* tile's 3.24 fF a cell on WWL and 1.62 fF on RWL
xload_wwl0 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
xload_rwl0 0 rwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
cwire_wwl0 wwl0 0 38.9f
cwire_rwl0 rwl0 0 19.4f
xload_wwl1 0 wwl1 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
xload_rwl1 0 rwl1 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
cwire_wwl1 wwl1 0 38.9f
cwire_rwl1 rwl1 0 19.4f
xload_wwl2 0 wwl2 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
xload_rwl2 0 rwl2 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
cwire_wwl2 wwl2 0 38.9f
cwire_rwl2 rwl2 0 19.4f
xload_wwl3 0 wwl3 0 0 sg13_lv_nmos w=0.3u l=0.13u m=48
xload_rwl3 0 rwl3 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12
cwire_wwl3 wwl3 0 38.9f
cwire_rwl3 rwl3 0 19.4f

* Rows 4 to 15
* Whole rows of 64 access and 16 read-port gates, and 16 cells of wire at the same figures
xload_wwl4 0 wwl4 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl4 0 rwl4 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl4 wwl4 0 51.8f
cwire_rwl4 rwl4 0 25.9f
xload_wwl5 0 wwl5 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl5 0 rwl5 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl5 wwl5 0 51.8f
cwire_rwl5 rwl5 0 25.9f
xload_wwl6 0 wwl6 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl6 0 rwl6 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl6 wwl6 0 51.8f
cwire_rwl6 rwl6 0 25.9f
xload_wwl7 0 wwl7 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl7 0 rwl7 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl7 wwl7 0 51.8f
cwire_rwl7 rwl7 0 25.9f
xload_wwl8 0 wwl8 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl8 0 rwl8 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl8 wwl8 0 51.8f
cwire_rwl8 rwl8 0 25.9f
xload_wwl9 0 wwl9 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl9 0 rwl9 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl9 wwl9 0 51.8f
cwire_rwl9 rwl9 0 25.9f
xload_wwl10 0 wwl10 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl10 0 rwl10 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl10 wwl10 0 51.8f
cwire_rwl10 rwl10 0 25.9f
xload_wwl11 0 wwl11 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl11 0 rwl11 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl11 wwl11 0 51.8f
cwire_rwl11 rwl11 0 25.9f
xload_wwl12 0 wwl12 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl12 0 rwl12 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl12 wwl12 0 51.8f
cwire_rwl12 rwl12 0 25.9f
xload_wwl13 0 wwl13 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl13 0 rwl13 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl13 wwl13 0 51.8f
cwire_rwl13 rwl13 0 25.9f
xload_wwl14 0 wwl14 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl14 0 rwl14 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl14 wwl14 0 51.8f
cwire_rwl14 rwl14 0 25.9f
xload_wwl15 0 wwl15 0 0 sg13_lv_nmos w=0.3u l=0.13u m=64
xload_rwl15 0 rwl15 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_wwl15 wwl15 0 51.8f
cwire_rwl15 rwl15 0 25.9f

.else

* Search access
* Precharge releases at 0.1 ns, the pass gate opens at 0.8 ns and SAE rises at 1.1 ns,
* with every wordline held low.
vpre pre_src 0 pwl(0 0 0.1n 0 {0.1n + edge} {vdd})
rpre pre_src pre_n 500
vsae sae_src 0 pwl(0 0 {t_search_sae} 0 {t_search_sae + edge} {vdd})
rsae sae_src sae 500
vpass pass_src 0 pwl(0 1.5 {t_pass_off} 1.5 {t_pass_off + edge} 0)
vpass_n pass_n_src 0 pwl(0 {vdd - 1.5} {t_pass_off} {vdd - 1.5} {t_pass_off + edge} {vdd})
rhold_wwl0 0 wwl0 500
rhold_wwl1 0 wwl1 500
rhold_wwl2 0 wwl2 500
rhold_wwl3 0 wwl3 500
rhold_rwl0 0 rwl0 500
rhold_rwl1 0 rwl1 500
rhold_rwl2 0 rwl2 500
rhold_rwl3 0 rwl3 500

* Latch 1 starts set, as every other latch does
.ic v(xsense1.q)={vdd} v(xsense1.qb)=0

.endif

* Stored data
* Row 0 holds 0 in column 0 and 1 in column 1, so one access reads both values. Column 0
* holds 1 in row 1 and 0 in rows 2 and 3. Column 1 holds 0 below row 0, so three idle read
* ports leak against the stored 1. Columns 2 and 3 hold 1.
.ic v(xtile.xr0c0.q1)=0 v(xtile.xr0c0.q2)=0 v(xtile.xr0c0.qn1)={vdd} v(xtile.xr0c0.qn2)={vdd}
+ v(xtile.xr0c1.q1)={vdd} v(xtile.xr0c1.q2)={vdd} v(xtile.xr0c1.qn1)=0 v(xtile.xr0c1.qn2)=0
+ v(xtile.xr0c2.q1)={vdd} v(xtile.xr0c2.q2)={vdd} v(xtile.xr0c2.qn1)=0 v(xtile.xr0c2.qn2)=0
+ v(xtile.xr0c3.q1)={vdd} v(xtile.xr0c3.q2)={vdd} v(xtile.xr0c3.qn1)=0 v(xtile.xr0c3.qn2)=0
+ v(xtile.xr1c0.q1)={vdd} v(xtile.xr1c0.q2)={vdd} v(xtile.xr1c0.qn1)=0 v(xtile.xr1c0.qn2)=0
+ v(xtile.xr1c1.q1)=0 v(xtile.xr1c1.q2)=0 v(xtile.xr1c1.qn1)={vdd} v(xtile.xr1c1.qn2)={vdd}
+ v(xtile.xr1c2.q1)={vdd} v(xtile.xr1c2.q2)={vdd} v(xtile.xr1c2.qn1)=0 v(xtile.xr1c2.qn2)=0
+ v(xtile.xr1c3.q1)={vdd} v(xtile.xr1c3.q2)={vdd} v(xtile.xr1c3.qn1)=0 v(xtile.xr1c3.qn2)=0
+ v(xtile.xr2c0.q1)=0 v(xtile.xr2c0.q2)=0 v(xtile.xr2c0.qn1)={vdd} v(xtile.xr2c0.qn2)={vdd}
+ v(xtile.xr2c1.q1)=0 v(xtile.xr2c1.q2)=0 v(xtile.xr2c1.qn1)={vdd} v(xtile.xr2c1.qn2)={vdd}
+ v(xtile.xr2c2.q1)={vdd} v(xtile.xr2c2.q2)={vdd} v(xtile.xr2c2.qn1)=0 v(xtile.xr2c2.qn2)=0
+ v(xtile.xr2c3.q1)={vdd} v(xtile.xr2c3.q2)={vdd} v(xtile.xr2c3.qn1)=0 v(xtile.xr2c3.qn2)=0
+ v(xtile.xr3c0.q1)=0 v(xtile.xr3c0.q2)=0 v(xtile.xr3c0.qn1)={vdd} v(xtile.xr3c0.qn2)={vdd}
+ v(xtile.xr3c1.q1)=0 v(xtile.xr3c1.q2)=0 v(xtile.xr3c1.qn1)={vdd} v(xtile.xr3c1.qn2)={vdd}
+ v(xtile.xr3c2.q1)={vdd} v(xtile.xr3c2.q2)={vdd} v(xtile.xr3c2.qn1)=0 v(xtile.xr3c2.qn2)=0
+ v(xtile.xr3c3.q1)={vdd} v(xtile.xr3c3.q2)={vdd} v(xtile.xr3c3.qn1)=0 v(xtile.xr3c3.qn2)=0

* Latches start set
* Latch 1 is set apart, so that it starts reset in the read and flips as latch 0 does.
.ic v(xsense0.q)={vdd} v(xsense0.qb)=0
+ v(xsense2.q)={vdd} v(xsense2.qb)=0 v(xsense3.q)={vdd} v(xsense3.qb)=0
+ v(xsense4.q)={vdd} v(xsense4.qb)=0 v(xsense5.q)={vdd} v(xsense5.qb)=0
+ v(xsense6.q)={vdd} v(xsense6.qb)=0 v(xsense7.q)={vdd} v(xsense7.qb)=0
+ v(xsense8.q)={vdd} v(xsense8.qb)=0 v(xsense9.q)={vdd} v(xsense9.qb)=0
+ v(xsense10.q)={vdd} v(xsense10.qb)=0 v(xsense11.q)={vdd} v(xsense11.qb)=0
+ v(xsense12.q)={vdd} v(xsense12.qb)=0 v(xsense13.q)={vdd} v(xsense13.qb)=0
+ v(xsense14.q)={vdd} v(xsense14.qb)=0 v(xsense15.q)={vdd} v(xsense15.qb)=0

* Figures for the control section
.csparam supply = {vdd}
.csparam t_stop = {t_stop}
.csparam t_search_sae = {t_search_sae}
.csparam edge1_from = {first_edge + 0.75*tclk}
.csparam edge2_from = {first_edge + 1.75*tclk}

.control
save v(clk) v(rwl0) v(sae) v(vref) v(rbl0) v(rbl1) v(xsense0.set_n) v(xsense0.reset_n)
save v(xsense1.set_n) v(dout0) v(dout1)
let half = 0.5*supply
let tenth = 0.1*supply

* Read row 0, a stored 0 on RBL0 and a stored 1 on RBL1
* The sequencer's operating point never converges by plain Newton steps, so the read goes
* straight to gmin stepping. The read also takes the macro bench's reltol of 1e-3, which
* halves its CPU. The trials must not, because a decision near the trip point then stops
* with a time step too small (sf, 1.32 V, 85 C). The reset before the trials clears both.
* The gmin steps shrink by 3 rather than 10, because with 10 one sample's read stopped
* with a time step too small at 0.57 ns, as the first reset flop's master came out of reset.
option noopiter reltol=1e-3 gminfactor=3
tran 10p $&t_stop 0 250p
rusage time
set read_plot = $curplot
let reset_fall = -1
let set_fall = -1
let dout_fall = -1
let dout_rise = -1

* Time RWL and SAE from the clock pin
meas tran clk_rwl when v(clk)=$&half rise=1 from=$&edge1_from
meas tran clk_sae when v(clk)=$&half rise=1 from=$&edge2_from
meas tran rwl_rise when v(rwl0)=$&half rise=1
meas tran sae_rise when v(sae)=$&half rise=1
meas tran sae_start when v(sae)=$&tenth rise=1
let rwl_delay_ns = (rwl_rise - clk_rwl)/1n
let sae_delay_ns = (sae_rise - clk_sae)/1n
let develop_ns = (sae_rise - rwl_rise)/1n
print rwl_delay_ns
print sae_delay_ns
print develop_ns

* Sample RBL and VREF as SAE starts to rise
* The trials also sample as SAE starts, before the tail turns on and kicks either input.
meas tran rbl_low find v(rbl0) at=$&sae_start
meas tran rbl_high find v(rbl1) at=$&sae_start
meas tran vref_sense find v(vref) at=$&sae_start

* Latch decisions and kick
let t_kick = sae_rise + 0.5n
meas tran reset_fall when v(xsense0.reset_n)=$&half fall=1
meas tran set_fall when v(xsense1.set_n)=$&half fall=1
meas tran dout_fall when v(dout0)=$&half fall=1
meas tran dout_rise when v(dout1)=$&half rise=1
meas tran rbl_kick min v(rbl1) from=$&sae_rise to=$&t_kick
meas tran vref_kick min v(vref) from=$&sae_rise to=$&t_kick

* Note the mismatch of the latch inputs and of the last shared device
setplot const
let draw_set = @n.xsense0.xm1.nsg13_lv_nmos[delvto]
let draw_reset = @n.xsense0.xm2.nsg13_lv_nmos[delvto]
let draw_pass = @n.xpass_p.nsg13_lv_pmos[delvto]

* Switch to the search circuit
alterparam search = 1
reset
let drift = abs(@n.xsense0.xm1.nsg13_lv_nmos[delvto] - draw_set)
let drift = drift + abs(@n.xsense0.xm2.nsg13_lv_nmos[delvto] - draw_reset)
let drift = drift + abs(@n.xpass_p.nsg13_lv_pmos[delvto] - draw_pass)
let t_judge = t_search_sae + 1.2n
let t_search_stop = t_judge + 20p

* Bracket the trip point within 60 mV of the reference
* The offset has a mean near -15 mV and a sigma under 10 mV, so the bracket holds every
* trip point more than four sigmas off the mean. A trip point outside it fails the run.
let lo = 0.65*supply - 0.06
let hi = 0.65*supply + 0.06
let below = -1
let above = 2*supply
let vref_below = 0
let vref_above = 0
let fired_below = 0
let fired_above = 0

* Try both ends, then halve the bracket six times, to 1.9 mV
* Each trial keeps the measured RBL level of the closest decision of each kind.
let count = 0
repeat 8
  setplot const
  let trial = (lo + hi)/2
  if count = 0
    let trial = lo
  end
  if count = 1
    let trial = hi
  end
  let count = count + 1
  alter vtrial dc = $&trial
  tran 10p $&t_search_stop 0 100p
  meas tran rbl_trial find v(rbl0) at=$&t_search_sae
  meas tran vref_trial find v(vref) at=$&t_search_sae
  meas tran set_end find v(xsense0.set_n) at=$&t_judge
  meas tran reset_end find v(xsense0.reset_n) at=$&t_judge
  let decided_high = set_end lt reset_end
  let fired = abs(set_end - reset_end) gt half
  set level = $&rbl_trial
  set reference = $&vref_trial
  set high = $&decided_high
  set full = $&fired
  setplot const
  if $high
    let hi = trial
    let fired_above = fired_above + $full
    if $level < above
      let above = $level
      let vref_above = $reference
    end
  else
    let lo = trial
    let fired_below = fired_below + $full
    if $level > below
      let below = $level
      let vref_below = $reference
    end
  end
  echo trial $&trial rbl $level decided_high $high fired $full
end

* Check the search
* A trial near the trip point may still be resolving at the judging time, so only one
* fully fired decision of each kind is required. The trials must also have drawn the
* same mismatch as the read.
setplot const
let trip = (below + above)/2
let offset = trip - (vref_below + vref_above)/2
set found = 1
if fired_below < 1
  set found = 0
  echo error: the trip point search did not see the latch fire both ways
end
if fired_above < 1
  set found = 0
  echo error: the trip point search did not see the latch fire both ways
end
if drift > 0
  set found = 0
  echo error: the search circuit drew other mismatch than the read
end
set offset_level = $&offset
set trip_level = $&trip

* Margins against the trip level, which follows the reference
setplot $read_plot
let vos_v = $offset_level
let vtrip_v = $trip_level
let low_v = vref_sense + vos_v - rbl_low
let high_v = rbl_high - vref_sense - vos_v
let kick_rbl_v = rbl_high - rbl_kick
let kick_vref_v = vref_sense - vref_kick
if $found
  print low_v
  print high_v
end
print vos_v
print vtrip_v
print kick_rbl_v
print kick_vref_v

* Sense delays
if reset_fall > 0
  let decide_low_ns = (reset_fall - sae_rise)/1n
  print decide_low_ns
end
if set_fall > 0
  let decide_high_ns = (set_fall - sae_rise)/1n
  print decide_high_ns
end
if dout_fall > 0
  let out_low_ns = (dout_fall - sae_rise)/1n
  print out_low_ns
end
if dout_rise > 0
  let out_high_ns = (dout_rise - sae_rise)/1n
  print out_high_ns
end

* Report the analysis time of the trials
rusage time
.endc

.end

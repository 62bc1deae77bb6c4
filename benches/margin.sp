Lilkeep read margin of one column against its sense latch trip point

.include $ROOT/circuits/lk_tile_wires.spice

* Access timing
* RWL and SAE follow the slow budgets (decoder 0.8 ns, SAE 0.8 ns after edge 2) at 1.0 V and
* the typical ones (0.3 ns, 0.35 ns) above it.
.param t_dec = {vdd < 1.1 ? 0.8n : 0.3n}
.param t_sae = {vdd < 1.1 ? 0.8n : 0.35n}
.param edge = 50p
.param t0 = 0.2n
.param t_read0 = {t0 + 4n + t_sae}
.param t_read1 = {t0 + 12n + t_sae}

* Trip point search
.param v_trial = {0.65*vdd}

* Supply and reference
* The MIM capacitor (0.30 pF) is 16 times one RBL of this netlist (about 20.7 fF by an AC
* probe), so the kick of 16 latches firing together moves VREF as far as the RBL.
vdd vdd 0 {vdd}
vref vref_src 0 {0.65*vdd}
rref vref_src vref 5k
xvref_cap vref 0 cap_cmim w=14u l=14u

* Tile, read in column 0
xtile wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3
+ rbl0 rbl1 rbl2 rbl3 pre_n vdd vdd 0 lk_tile
xwires wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3
+ rbl0 rbl1 rbl2 rbl3 0 lk_tile_wires

* Rest of each tile column
* 12 more read port drains with their leakage (stored 0, so N9 on), three more precharge
* quarters and an estimated 8.7 fF of wire for three more tile heights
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
crest0 rbl0 0 8.7f
crest1 rbl1 0 8.7f
crest2 rbl2 0 8.7f
crest3 rbl3 0 8.7f

* Twelve more columns, lumped
* Each has 16 read port drains, its whole precharge and an estimated 11.6 fF of wire.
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
ccol4  rbl4  0 11.6f
ccol5  rbl5  0 11.6f
ccol6  rbl6  0 11.6f
ccol7  rbl7  0 11.6f
ccol8  rbl8  0 11.6f
ccol9  rbl9  0 11.6f
ccol10 rbl10 0 11.6f
ccol11 rbl11 0 11.6f
ccol12 rbl12 0 11.6f
ccol13 rbl13 0 11.6f
ccol14 rbl14 0 11.6f
ccol15 rbl15 0 11.6f

* Sense latches on the common reference
xsense0  rbl0  vref sae dout0  vdd 0 lk_sense
xsense1  rbl1  vref sae dout1  vdd 0 lk_sense
xsense2  rbl2  vref sae dout2  vdd 0 lk_sense
xsense3  rbl3  vref sae dout3  vdd 0 lk_sense
xsense4  rbl4  vref sae dout4  vdd 0 lk_sense
xsense5  rbl5  vref sae dout5  vdd 0 lk_sense
xsense6  rbl6  vref sae dout6  vdd 0 lk_sense
xsense7  rbl7  vref sae dout7  vdd 0 lk_sense
xsense8  rbl8  vref sae dout8  vdd 0 lk_sense
xsense9  rbl9  vref sae dout9  vdd 0 lk_sense
xsense10 rbl10 vref sae dout10 vdd 0 lk_sense
xsense11 rbl11 vref sae dout11 vdd 0 lk_sense
xsense12 rbl12 vref sae dout12 vdd 0 lk_sense
xsense13 rbl13 vref sae dout13 vdd 0 lk_sense
xsense14 rbl14 vref sae dout14 vdd 0 lk_sense
xsense15 rbl15 vref sae dout15 vdd 0 lk_sense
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
vpass pass_src 0 pwl(0 0 1n 0)
vpass_n pass_n_src 0 pwl(0 {vdd} 1n {vdd})
rpass pass_src pass 500
rpass_n pass_n_src pass_n 500

* Precharge released for two read accesses
vpre pre_src 0 pwl(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + 6n} {vdd} {t0 + 6n + edge} 0
+ {t0 + 8n} 0 {t0 + 8n + edge} {vdd} {t0 + 14n} {vdd} {t0 + 14n + edge} 0)
rpre pre_src pre_n 500

* Sense enable
vsae sae_src 0 pwl(0 0 {t_read0} 0 {t_read0 + edge} {vdd} {t0 + 6n} {vdd} {t0 + 6n + edge} 0
+ {t_read1} 0 {t_read1 + edge} {vdd} {t0 + 14n} {vdd} {t0 + 14n + edge} 0)
rsae sae_src sae 500

* Read wordlines, row 0 (stored 0) in the first access and row 1 (stored 1) in the second
vrwl0 rwl0_src 0 pwl(0 0 {t0 + 2n + t_dec} 0 {t0 + 2n + t_dec + edge} {vdd}
+ {t0 + 4n + t_dec} {vdd} {t0 + 4n + t_dec + edge} 0)
vrwl1 rwl1_src 0 pwl(0 0 {t0 + 10n + t_dec} 0 {t0 + 10n + t_dec + edge} {vdd}
+ {t0 + 12n + t_dec} {vdd} {t0 + 12n + t_dec + edge} 0)
rrwl0 rwl0_src rwl0 500
rrwl1 rwl1_src rwl1 500
rrwl2 0 rwl2 500
rrwl3 0 rwl3 500

* Idle write lines, held low as by the write driver and decoder
rhold_wwl0 0 wwl0 500
rhold_wwl1 0 wwl1 500
rhold_wwl2 0 wwl2 500
rhold_wwl3 0 wwl3 500
rhold_bl0 0 bl0 500
rhold_bl1 0 bl1 500
rhold_bl2 0 bl2 500
rhold_bl3 0 bl3 500
rhold_blb0 0 blb0 500
rhold_blb1 0 blb1 500
rhold_blb2 0 blb2 500
rhold_blb3 0 blb3 500

* Stored data
* Column 0 holds 0 in rows 0, 2 and 3 (read port leaking) and 1 in row 1. Columns 1 to 3 hold 1.
.ic v(xtile.xr0c0.q1)=0 v(xtile.xr0c0.q2)=0 v(xtile.xr0c0.qn1)={vdd} v(xtile.xr0c0.qn2)={vdd}
+ v(xtile.xr0c1.q1)={vdd} v(xtile.xr0c1.q2)={vdd} v(xtile.xr0c1.qn1)=0 v(xtile.xr0c1.qn2)=0
+ v(xtile.xr0c2.q1)={vdd} v(xtile.xr0c2.q2)={vdd} v(xtile.xr0c2.qn1)=0 v(xtile.xr0c2.qn2)=0
+ v(xtile.xr0c3.q1)={vdd} v(xtile.xr0c3.q2)={vdd} v(xtile.xr0c3.qn1)=0 v(xtile.xr0c3.qn2)=0
+ v(xtile.xr1c0.q1)={vdd} v(xtile.xr1c0.q2)={vdd} v(xtile.xr1c0.qn1)=0 v(xtile.xr1c0.qn2)=0
+ v(xtile.xr1c1.q1)={vdd} v(xtile.xr1c1.q2)={vdd} v(xtile.xr1c1.qn1)=0 v(xtile.xr1c1.qn2)=0
+ v(xtile.xr1c2.q1)={vdd} v(xtile.xr1c2.q2)={vdd} v(xtile.xr1c2.qn1)=0 v(xtile.xr1c2.qn2)=0
+ v(xtile.xr1c3.q1)={vdd} v(xtile.xr1c3.q2)={vdd} v(xtile.xr1c3.qn1)=0 v(xtile.xr1c3.qn2)=0
+ v(xtile.xr2c0.q1)=0 v(xtile.xr2c0.q2)=0 v(xtile.xr2c0.qn1)={vdd} v(xtile.xr2c0.qn2)={vdd}
+ v(xtile.xr2c1.q1)={vdd} v(xtile.xr2c1.q2)={vdd} v(xtile.xr2c1.qn1)=0 v(xtile.xr2c1.qn2)=0
+ v(xtile.xr2c2.q1)={vdd} v(xtile.xr2c2.q2)={vdd} v(xtile.xr2c2.qn1)=0 v(xtile.xr2c2.qn2)=0
+ v(xtile.xr2c3.q1)={vdd} v(xtile.xr2c3.q2)={vdd} v(xtile.xr2c3.qn1)=0 v(xtile.xr2c3.qn2)=0
+ v(xtile.xr3c0.q1)=0 v(xtile.xr3c0.q2)=0 v(xtile.xr3c0.qn1)={vdd} v(xtile.xr3c0.qn2)={vdd}
+ v(xtile.xr3c1.q1)={vdd} v(xtile.xr3c1.q2)={vdd} v(xtile.xr3c1.qn1)=0 v(xtile.xr3c1.qn2)=0
+ v(xtile.xr3c2.q1)={vdd} v(xtile.xr3c2.q2)={vdd} v(xtile.xr3c2.qn1)=0 v(xtile.xr3c2.qn2)=0
+ v(xtile.xr3c3.q1)={vdd} v(xtile.xr3c3.q2)={vdd} v(xtile.xr3c3.qn1)=0 v(xtile.xr3c3.qn2)=0

* Latches start set
.ic v(xsense0.q)={vdd} v(xsense0.qb)=0 v(xsense1.q)={vdd} v(xsense1.qb)=0
+ v(xsense2.q)={vdd} v(xsense2.qb)=0 v(xsense3.q)={vdd} v(xsense3.qb)=0
+ v(xsense4.q)={vdd} v(xsense4.qb)=0 v(xsense5.q)={vdd} v(xsense5.qb)=0
+ v(xsense6.q)={vdd} v(xsense6.qb)=0 v(xsense7.q)={vdd} v(xsense7.qb)=0
+ v(xsense8.q)={vdd} v(xsense8.qb)=0 v(xsense9.q)={vdd} v(xsense9.qb)=0
+ v(xsense10.q)={vdd} v(xsense10.qb)=0 v(xsense11.q)={vdd} v(xsense11.qb)=0
+ v(xsense12.q)={vdd} v(xsense12.qb)=0 v(xsense13.q)={vdd} v(xsense13.qb)=0
+ v(xsense14.q)={vdd} v(xsense14.qb)=0 v(xsense15.q)={vdd} v(xsense15.qb)=0

* Figures for the control section
.csparam supply = {vdd}
.csparam t_read0 = {t_read0}
.csparam t_read1 = {t_read1}

.control
save v(rbl0) v(vref) v(sae) v(xsense0.set_n) v(xsense0.reset_n) v(dout0)
let half = 0.5*supply
let t_stop = t_read1 + 1.2n
let t_kick = t_read1 + 0.5n

* Read a stored 0, then a stored 1
tran 10p $&t_stop 0 250p
set read_plot = $curplot
let reset_fall = -1
let set_fall = -1
let dout_fall = -1
let dout_rise = -1
meas tran rbl_low find v(rbl0) at=$&t_read0
meas tran rbl_high find v(rbl0) at=$&t_read1
meas tran vref_low find v(vref) at=$&t_read0
meas tran vref_high find v(vref) at=$&t_read1
meas tran sae_low when v(sae)=$&half rise=1
meas tran sae_high when v(sae)=$&half rise=2
meas tran reset_fall when v(xsense0.reset_n)=$&half fall=1
meas tran set_fall when v(xsense0.set_n)=$&half fall=1 from=$&t_read1
meas tran dout_fall when v(dout0)=$&half fall=1
meas tran dout_rise when v(dout0)=$&half rise=1
meas tran rbl_kick min v(rbl0) from=$&t_read1 to=$&t_kick
meas tran vref_kick min v(vref) from=$&t_read1 to=$&t_kick

* Switch to the search access
* Precharge releases at 0.1 ns, the pass gate opens at 1.3 ns and SAE rises at 1.6 ns, with
* both wordlines low. The sources are altered, not reparsed, so no reset is needed.
setplot const
let t_pass_off = 1.3n
let t_pass_end = t_pass_off + 50p
let t_search_sae = 1.6n
let t_search_end = t_search_sae + 50p
let t_judge = t_search_sae + 1.2n
let t_search_stop = t_judge + 20p
alter vpre pwl = [ 0 0 0.1n 0 0.15n $&supply ]
alter vsae pwl = [ 0 0 $&t_search_sae 0 $&t_search_end $&supply ]
alter vrwl0 pwl = [ 0 0 1n 0 ]
alter vrwl1 pwl = [ 0 0 1n 0 ]
let pass_on = 1.5
let pass_n_on = supply - 1.5
alter vpass pwl = [ 0 $&pass_on $&t_pass_off $&pass_on $&t_pass_end 0 ]
alter vpass_n pwl = [ 0 $&pass_n_on $&t_pass_off $&pass_n_on $&t_pass_end $&supply ]

* Bracket the trip point around the reference
let lo = 0.65*supply - 0.1
let hi = 0.65*supply + 0.1
let below = -1
let above = 2*supply
let vref_below = 0
let vref_above = 0
let fired_below = 0
let fired_above = 0

* Try both ends, then halve the bracket eight times
* Each trial keeps the measured RBL level of the closest decision of each kind.
let count = 0
repeat 10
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

* Check that both decisions were seen
* A trial near the trip point may still be resolving at the judging time, so only one
* fully fired decision of each kind is required.
setplot const
let trip = (below + above)/2
let offset = trip - (vref_below + vref_above)/2
set found = 1
if fired_below < 1
  set found = 0
end
if fired_above < 1
  set found = 0
end
set offset_level = $&offset
set trip_level = $&trip

* Margins against the trip level, which follows the reference
setplot $read_plot
let vos_v = $offset_level
let vtrip_v = $trip_level
let low_v = vref_low + vos_v - rbl_low
let high_v = rbl_high - vref_high - vos_v
let kick_rbl_v = rbl_high - rbl_kick
let kick_vref_v = vref_high - vref_kick
if $found
  print low_v
  print high_v
else
  echo error: the trip point search did not see the latch fire both ways
end
print vos_v
print vtrip_v
print kick_rbl_v
print kick_vref_v

* Sense delays
if reset_fall > 0
  let decide_low_ns = (reset_fall - sae_low)/1n
  print decide_low_ns
end
if set_fall > 0
  let decide_high_ns = (set_fall - sae_high)/1n
  print decide_high_ns
end
if dout_fall > 0
  let out_low_ns = (dout_fall - sae_low)/1n
  print out_low_ns
end
if dout_rise > 0
  let out_high_ns = (dout_rise - sae_high)/1n
  print out_high_ns
end
rusage cputime
.endc

.end

* Lilkeep read bitline precharge, one quarter of a column

.subckt lk_precharge PRE_N RBL VDDP VDD

* Four of these per column restore a fully discharged RBL within 1 ns at tt.
* The source is on the switched rail VDDP and the NWell on VDD, so in retention RBL floats
* and its read-port leakage stops.
XP1 RBL PRE_N VDDP VDD sg13_lv_pmos w=0.5u l=0.13u

.ends lk_precharge

* Lilkeep read bitline precharge, one quarter of a column

.subckt lk_precharge PRE_N RBL VDD

* Four of these per column restore a fully discharged RBL within 1 ns at tt
XP1 RBL PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u

.ends lk_precharge

* Lilkeep 14T DICE bit cell

.subckt lk_cell WWL RWL BL BLB RBL VDD VSS

* DICE loop q1 -> qn1 -> q2 -> qn2 -> q1
* Each node has a PMOS gated by the node before it and an NMOS gated by the node after it.
* Pull-ups are weak so that the write access devices win, and long because PMOS leakage falls with length
XP1 q1  qn2 VDD VDD sg13_lv_pmos w=0.15u l=0.35u
XP2 qn1 q1  VDD VDD sg13_lv_pmos w=0.15u l=0.35u
XP3 q2  qn1 VDD VDD sg13_lv_pmos w=0.15u l=0.35u
XP4 qn2 q2  VDD VDD sg13_lv_pmos w=0.15u l=0.35u

* Pull-downs far stronger than the pull-ups, so a node whose PMOS a strike turns on stays under an NMOS threshold.
* 0.3u at minimum length leaks no more than 0.15u at ff_hot, and longer NMOS leak more.
XN1 q1  qn1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN2 qn1 q2  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN3 q2  qn2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN4 qn2 q1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Write access, all four nodes driven at once
* Sized to beat the long pull-up by a wide margin at sf_cold
XN5 BL  WWL q1  VSS sg13_lv_nmos w=0.3u l=0.13u
XN6 BL  WWL q2  VSS sg13_lv_nmos w=0.3u l=0.13u
XN7 BLB WWL qn1 VSS sg13_lv_nmos w=0.3u l=0.13u
XN8 BLB WWL qn2 VSS sg13_lv_nmos w=0.3u l=0.13u

* Decoupled read port, N10 on the bitline side to keep RBL swings off qn1
* Sized for well over 13 uA of read current at ss_cold
XN9  rs  qn1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN10 RBL RWL rs  VSS sg13_lv_nmos w=0.3u l=0.13u

.ends lk_cell

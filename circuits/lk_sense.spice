* Lilkeep read bitline sense latch

.subckt lk_sense RBL VREF SAE ISO DOUT VDDP VDD VSS

* Tail
* Wide so that the tail node sits near VSS and the inputs keep their little overdrive at 1.0 V
XM0 tail SAE VSS VSS sg13_lv_nmos w=3u l=0.18u

* Input pair
* 1 um is the width limit. The length sets about 6 mV of the offset sigma. At the 0.6 V gate
* of VREF this kit's NMOS carries more current at 0.8u than at 0.13u (reverse short channel).
XM1 di_set   RBL  tail VSS sg13_lv_nmos w=1u l=0.8u
XM2 di_reset VREF tail VSS sg13_lv_nmos w=1u l=0.8u

* Cross-coupled pair
* Long NMOS for matching (about 5 mV of the offset sigma), PMOS at minimum length for regeneration
XM3 set_n   reset_n di_set   VSS sg13_lv_nmos w=0.6u l=0.45u
XM4 reset_n set_n   di_reset VSS sg13_lv_nmos w=0.6u l=0.45u
XM5 set_n   reset_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XM6 reset_n set_n   VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u

* Precharge while SAE is low
* The inner nodes are reset too, so a decision leaves no memory for the next one.
* Narrow to keep the outputs light, long to limit leakage, and phase 3 gives them 2 ns.
XM7  set_n    SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.2u
XM8  reset_n  SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.2u
XM9  di_set   SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.2u
XM10 di_reset SAE VDDP VDDP sg13_lv_pmos w=0.15u l=0.2u

* Set-reset latch, q = NAND(set_n, qb) and qb = NAND(reset_n, q)
* The PMOS driven by set_n or reset_n is wide, so the latch flips before the slow tail of the
* StrongARM output. The feedback PMOS only holds the state.
XM11 q      set_n   VDDP   VDDP sg13_lv_pmos w=0.8u  l=0.13u
XM12 q      qb      VDDP   VDDP sg13_lv_pmos w=0.15u l=0.2u
XM13 q      set_n   q_mid  VSS sg13_lv_nmos w=0.4u  l=0.13u
XM14 q_mid  qb      VSS    VSS sg13_lv_nmos w=0.4u  l=0.13u
XM15 qb     reset_n VDDP   VDDP sg13_lv_pmos w=0.8u  l=0.13u
XM16 qb     q       VDDP   VDDP sg13_lv_pmos w=0.15u l=0.2u
XM17 qb     reset_n qb_mid VSS sg13_lv_nmos w=0.4u  l=0.13u
XM18 qb_mid q       VSS    VSS sg13_lv_nmos w=0.4u  l=0.13u

* Output stage on the always-on rail, DOUT = not (qb or ISO)
* The folded isolation clamp: ISO's PMOS cuts the pull-up whatever qb does, so a
* collapsed or mid-rail VDDP draws no current here and ISO holds DOUT low. The PMOS
* stack drives the 10 fF of wire and 10 fF of load. ISO's device is long because it is
* the one that is off in retention, and 0.3 um leaks an eighth of a minimum-length one.
XPiso  out_p ISO VDD    VDD sg13_lv_pmos w=2u   l=0.3u
XPout  DOUT   qb  out_p VDD sg13_lv_pmos w=2u   l=0.13u
XNout  DOUT   qb  VSS    VSS sg13_lv_nmos w=0.5u l=0.2u
XNiso  DOUT   ISO VSS    VSS sg13_lv_nmos w=0.3u l=0.13u

.ends lk_sense

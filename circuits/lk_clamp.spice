* Lilkeep isolation clamp

* OUT follows IN while ISO is low and is held low while ISO is high. IN comes from the
* switched rail and may sit at mid-rail in retention, so it only ever drives a NAND2 whose
* series NMOS is cut by the isolation. The output stage is sized for its load by wg, wn, wp.
.subckt lk_clamp IN ISO OUT VDD VSS wg=0.3u wn=0.3u wp=0.3u

* Isolation inverse
* The PMOS is off in retention, so it is narrow and long for leakage.
XPiso iso_n ISO VDD VDD sg13_lv_pmos w=0.15u l=0.35u
XNiso iso_n ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* NAND2 of IN and the isolation inverse
* The iso_n NMOS sits at VSS, so a floating IN leaves no path through the stack.
XPin  out_n IN    VDD VDD sg13_lv_pmos w={wg} l=0.13u
XPen  out_n iso_n VDD VDD sg13_lv_pmos w={wg} l=0.13u
XNin  out_n IN    mid VSS sg13_lv_nmos w={wg} l=0.13u
XNen  mid   iso_n VSS VSS sg13_lv_nmos w={wg} l=0.13u

* Output inverter
* The PMOS is off in retention, and 0.3 um long leaks an eighth of a minimum-length one.
XPout OUT out_n VDD VDD sg13_lv_pmos w={wp} l=0.3u
XNout OUT out_n VSS VSS sg13_lv_nmos w={wn} l=0.13u

.ends lk_clamp

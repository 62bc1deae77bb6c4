* Lilkeep write driver

.subckt lk_write_driver D WDE BL BLB VDD VSS

* Data inverse
* PMOS long for leakage. The NMOS stays at minimum length because longer NMOS leak more here.
XPinv d_n D VDD VDD sg13_lv_pmos w=0.3u l=0.35u
XNinv d_n D VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Gate data with WDE
* Nothing here is on a speed path, since WDE leads the wordline by a cycle
XPbl bl_n D   VDD VDD sg13_lv_pmos w=0.3u l=0.35u
XPwe bl_n WDE VDD VDD sg13_lv_pmos w=0.3u l=0.35u
XNbl bl_n D   bl_s VSS sg13_lv_nmos w=0.3u l=0.13u
XNwe bl_s WDE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPblb blb_n d_n VDD VDD sg13_lv_pmos w=0.3u l=0.35u
XPweb blb_n WDE VDD VDD sg13_lv_pmos w=0.3u l=0.35u
XNblb blb_n d_n blb_s VSS sg13_lv_nmos w=0.3u l=0.13u
XNweb blb_s WDE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Bitline drivers
* The NMOS holds an idle bitline within about 30 mV of VSS while a struck node below
* VSS pulls current out through its access device, so the partner node is not dragged.
* Wider buys little and adds gate leakage, which flows whenever the column is idle.
* The PMOS only holds the high bitline against four access devices, and is long
* because it is off in idle and its leakage is shared by the 16 bits of the column.
XPout BL  bl_n  VDD VDD sg13_lv_pmos w=1u l=0.3u
XNout BL  bl_n  VSS VSS sg13_lv_nmos w=1u l=0.13u
XPoutb BLB blb_n VDD VDD sg13_lv_pmos w=1u l=0.3u
XNoutb BLB blb_n VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends lk_write_driver

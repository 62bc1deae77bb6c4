* Lilkeep power switch, VDDP detector, isolation and BUSY gate

* Every device here is on the always-on rail VDD except the header's drain and the
* decoupling capacitor. In retention SLEEP, ISO_EARLY, ISO_LATE and BUSY are high.
.subckt lk_power_switch SLEEP BUSY_CTRL ISO_EARLY ISO_LATE VDDP_OK BUSY VDD VDDP VSS

* Header
* 200 um at 0.5 um, about 49 Ohm at ss_cold. Leakage per um falls eightfold from 0.13 to
* 0.5 um, while a longer device needs more width for the same resistance.
XPhead VDDP header_gate VDD VDD sg13_lv_pmos w=10u l=0.5u m=20

* VDDP decoupling
* The precharge restores 16 RBLs of about 25 fF in phase 3. 2 pF supplies the first
* hundred picoseconds of it, and the header the rest.
XCvddp VDDP VSS cap_cmim w=36u l=36u

* SLEEP inverse
XPsleep sleep_n SLEEP VDD VDD sg13_lv_pmos w=0.15u l=0.35u
XNsleep sleep_n SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* VDDP detector
Xdetector VDDP VDDP_OK VDD VSS lk_detector

* Early isolation, SLEEP or no VDDP
* ISO_EARLY = NAND(sleep_n, VDDP_OK) drives two clamps, the BUSY gate and the delay.
XPearly_s ISO_EARLY sleep_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPearly_o ISO_EARLY VDDP_OK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNearly_s ISO_EARLY sleep_n early_s VSS sg13_lv_nmos w=0.6u l=0.13u
XNearly_o early_s VDDP_OK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPearly_n iso_early_n ISO_EARLY VDD VDD sg13_lv_pmos w=0.15u l=0.35u
XNearly_n iso_early_n ISO_EARLY VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Delay of the rising edge
* Each stage is slow in one direction only: the first falls through a long NMOS and the
* second rises through a long PMOS, each into a MIM load, for about 1 ns at tt. The
* devices that are off in retention are the short NMOS and the long PMOS.
XPdelay1 delay1 ISO_EARLY VDD VDD sg13_lv_pmos w=0.3u l=0.35u
XNdelay1 delay1 ISO_EARLY VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XCdelay1 delay1 VSS cap_cmim w=2u l=2u
XPdelay2 delay2 delay1 VDD VDD sg13_lv_pmos w=0.15u l=0.6u
XNdelay2 delay2 delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCdelay2 delay2 VSS cap_cmim w=2u l=2u

* Late isolation, the early one and its delay
* It falls with ISO_EARLY at once. It drives 37 clamps spread across the macro.
XPlate_e iso_late_n ISO_EARLY VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XPlate_d iso_late_n delay2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNlate_e iso_late_n ISO_EARLY late_s VSS sg13_lv_nmos w=0.6u l=0.13u
XNlate_d late_s delay2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPlate ISO_LATE iso_late_n VDD VDD sg13_lv_pmos w=2u l=0.13u
XNlate ISO_LATE iso_late_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Header gate, off after the late isolation and on at once when SLEEP falls
* NAND(SLEEP, ISO_LATE) and a driver for about 1.5 pF of header gate. Tying the gate
* to the isolation alone would never wake, since a collapsed VDDP holds it high.
XPgate_s gate_n SLEEP VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XPgate_l gate_n ISO_LATE VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNgate_s gate_n SLEEP gate_m VSS sg13_lv_nmos w=0.6u l=0.13u
XNgate_l gate_m ISO_LATE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPgate header_gate gate_n VDD VDD sg13_lv_pmos w=2u l=0.13u
XNgate header_gate gate_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* BUSY gate, BUSY_CTRL clamped by the late isolation and forced high by the early one
* busy_c = NAND(BUSY_CTRL, iso_late_n), BUSY = NAND(busy_c, iso_early_n)
XPbusy_c busy_c BUSY_CTRL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPbusy_l busy_c iso_late_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNbusy_c busy_c BUSY_CTRL busy_m VSS sg13_lv_nmos w=0.3u l=0.13u
XNbusy_l busy_m iso_late_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPbusy_o BUSY busy_c VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPbusy_e BUSY iso_early_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNbusy_o BUSY busy_c busy_s VSS sg13_lv_nmos w=0.6u l=0.13u
XNbusy_e busy_s iso_early_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends lk_power_switch

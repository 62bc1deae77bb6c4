* Lilkeep VDDP detector

.subckt lk_detector VDDP VDDP_OK VDD VSS

* Ratioed input stage, ok_n = not VDDP with its trip well above VDD/2
* A long NMOS stack holds ok_n low once VDDP is up, against PMOS that turn on as VDDP
* falls a threshold below VDD. Nothing conducts in retention, since the NMOS gates are at
* VDDP = 0.
XNok1 ok_n  VDDP ok_s1 VSS sg13_lv_nmos w=0.15u l=4u
XNok2 ok_s1 VDDP ok_s2 VSS sg13_lv_nmos w=0.15u l=4u
XNok3 ok_s2 VDDP VSS   VSS sg13_lv_nmos w=0.15u l=4u

* Pull-up, weak alone once VDDP_OK is high
* VDDP_OK switches the wide branch off, so VDDP must fall well below the rising trip
* before ok_n rises, and the precharge's droop at ff_hot never trips it. The wide branch
* sets the rising trip of the first design, about 0.84 VDD at ff_hot, and the long weak
* PMOS the falling one, at least 0.15 VDD lower at every corner.
XPweak  ok_n   VDDP    VDD    VDD sg13_lv_pmos w=0.15u l=3u
XPwide  ok_n   VDDP    wide_s VDD sg13_lv_pmos w=8u l=0.13u
XPswitch wide_s VDDP_OK VDD    VDD sg13_lv_pmos w=8u l=0.13u

* Output inverter
XPout VDDP_OK ok_n VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNout VDDP_OK ok_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends lk_detector

* Lilkeep row decoder

.subckt lk_decoder A0 A1 A2 A3 WEN REN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS

* Address complements
Xa0 A0 a0_n VDD VSS lk_decoder_address
Xa1 A1 a1_n VDD VSS lk_decoder_address
Xa2 A2 a2_n VDD VSS lk_decoder_address
Xa3 A3 a3_n VDD VSS lk_decoder_address

* Predecode A1 A0
Xlow0 a1_n a0_n low0 VDD VSS lk_decoder_predecode
Xlow1 a1_n A0   low1 VDD VSS lk_decoder_predecode
Xlow2 A1   a0_n low2 VDD VSS lk_decoder_predecode
Xlow3 A1   A0   low3 VDD VSS lk_decoder_predecode

* Predecode A3 A2
Xhigh0 a3_n a2_n high0 VDD VSS lk_decoder_predecode
Xhigh1 a3_n A2   high1 VDD VSS lk_decoder_predecode
Xhigh2 A3   a2_n high2 VDD VSS lk_decoder_predecode
Xhigh3 A3   A2   high3 VDD VSS lk_decoder_predecode

* Predecode line wire estimate, plain C
* Each line runs the height of 16 rows (58 um at 0.2 fF/um)
Clow0 low0 VSS 12f
Clow1 low1 VSS 12f
Clow2 low2 VSS 12f
Clow3 low3 VSS 12f
Chigh0 high0 VSS 12f
Chigh1 high1 VSS 12f
Chigh2 high2 VSS 12f
Chigh3 high3 VSS 12f

* Write word lines, row 4 x A3A2 + A1A0
Xwrite0 low0 high0 WEN WWL0 VDD VSS lk_decoder_write_row
Xwrite1 low1 high0 WEN WWL1 VDD VSS lk_decoder_write_row
Xwrite2 low2 high0 WEN WWL2 VDD VSS lk_decoder_write_row
Xwrite3 low3 high0 WEN WWL3 VDD VSS lk_decoder_write_row
Xwrite4 low0 high1 WEN WWL4 VDD VSS lk_decoder_write_row
Xwrite5 low1 high1 WEN WWL5 VDD VSS lk_decoder_write_row
Xwrite6 low2 high1 WEN WWL6 VDD VSS lk_decoder_write_row
Xwrite7 low3 high1 WEN WWL7 VDD VSS lk_decoder_write_row
Xwrite8 low0 high2 WEN WWL8 VDD VSS lk_decoder_write_row
Xwrite9 low1 high2 WEN WWL9 VDD VSS lk_decoder_write_row
Xwrite10 low2 high2 WEN WWL10 VDD VSS lk_decoder_write_row
Xwrite11 low3 high2 WEN WWL11 VDD VSS lk_decoder_write_row
Xwrite12 low0 high3 WEN WWL12 VDD VSS lk_decoder_write_row
Xwrite13 low1 high3 WEN WWL13 VDD VSS lk_decoder_write_row
Xwrite14 low2 high3 WEN WWL14 VDD VSS lk_decoder_write_row
Xwrite15 low3 high3 WEN WWL15 VDD VSS lk_decoder_write_row

* Read word lines
Xread0 low0 high0 REN RWL0 VDD VSS lk_decoder_read_row
Xread1 low1 high0 REN RWL1 VDD VSS lk_decoder_read_row
Xread2 low2 high0 REN RWL2 VDD VSS lk_decoder_read_row
Xread3 low3 high0 REN RWL3 VDD VSS lk_decoder_read_row
Xread4 low0 high1 REN RWL4 VDD VSS lk_decoder_read_row
Xread5 low1 high1 REN RWL5 VDD VSS lk_decoder_read_row
Xread6 low2 high1 REN RWL6 VDD VSS lk_decoder_read_row
Xread7 low3 high1 REN RWL7 VDD VSS lk_decoder_read_row
Xread8 low0 high2 REN RWL8 VDD VSS lk_decoder_read_row
Xread9 low1 high2 REN RWL9 VDD VSS lk_decoder_read_row
Xread10 low2 high2 REN RWL10 VDD VSS lk_decoder_read_row
Xread11 low3 high2 REN RWL11 VDD VSS lk_decoder_read_row
Xread12 low0 high3 REN RWL12 VDD VSS lk_decoder_read_row
Xread13 low1 high3 REN RWL13 VDD VSS lk_decoder_read_row
Xread14 low2 high3 REN RWL14 VDD VSS lk_decoder_read_row
Xread15 low3 high3 REN RWL15 VDD VSS lk_decoder_read_row

.ends lk_decoder

* Address inverter
.subckt lk_decoder_address A Y VDD VSS
* Drives two predecode inputs within phase 0, so the PMOS is long to cut leakage
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.2u
* Minimum length, because a longer NMOS leaks more in this PDK
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends lk_decoder_address

* Predecode NAND2 and line driver
.subckt lk_decoder_predecode A B Y VDD VSS
* Drives the line driver only, and the address has all of phase 0 to settle
XPa y_n A VDD VDD sg13_lv_pmos w=0.6u l=0.2u
XPb y_n B VDD VDD sg13_lv_pmos w=0.6u l=0.2u
XNa y_n A mid VSS sg13_lv_nmos w=0.6u l=0.13u
XNb mid B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* A line carries eight row gates and 12 fF of wire (about 25 fF), settling in about 0.1 ns
XPy Y y_n VDD VDD sg13_lv_pmos w=1.2u l=0.2u
XNy Y y_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends lk_decoder_predecode

* Write row gate and driver
.subckt lk_decoder_write_row LOW HIGH EN WL VDD VSS
* Small gate, since the WWL edge may take a few hundred ps of the 2 ns pulse
XPl wl_n LOW  VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XPh wl_n HIGH VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XPe wl_n EN   VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XNe wl_n EN   s1  VSS sg13_lv_nmos w=0.6u l=0.13u
XNh s1   HIGH s2  VSS sg13_lv_nmos w=0.6u l=0.13u
XNl s2   LOW  VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* A WWL carries 64 access gates and 15 fF (about 60 fF). The PMOS is off in idle,
* so it is long to cut leakage. The NMOS holds an idle WWL firmly at VSS.
XPd WL wl_n VDD VDD sg13_lv_pmos w=3u l=0.3u
XNd WL wl_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends lk_decoder_write_row

* Read row gate and driver
.subckt lk_decoder_read_row LOW HIGH EN WL VDD VSS
* RWL rise is on the read access path, so the stack is wide and at minimum length.
* REN arrives last, so it drives the NMOS next to the output.
XPl wl_n LOW  VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPh wl_n HIGH VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPe wl_n EN   VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNe wl_n EN   s1  VSS sg13_lv_nmos w=1.2u l=0.13u
XNh s1   HIGH s2  VSS sg13_lv_nmos w=1.2u l=0.13u
XNl s2   LOW  VSS VSS sg13_lv_nmos w=1.2u l=0.13u
* An RWL carries 16 read gates and 15 fF (about 26 fF), to reach VDD/2 within 0.15 ns
* of REN at tt. This PMOS is the largest leak of the decoder in retention, and L = 0.2u
* leaks a third of L = 0.15u for about 30 ps.
XPd WL wl_n VDD VDD sg13_lv_pmos w=3u l=0.2u
XNd WL wl_n VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends lk_decoder_read_row

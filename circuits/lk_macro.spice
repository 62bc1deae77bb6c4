* Lilkeep simulated slice of the macro

.subckt lk_macro CLK RST_N SLEEP CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ VREF DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ BUSY VDD VSS

* Header, VDDP detector, isolation and BUSY gate, always on
Xswitch SLEEP busy_ctrl ISO_EARLY ISO_LATE VDDP_OK BUSY VDD VDDP VSS lk_power_switch
* Isolation wires across the macro, plain C
Ciso_early ISO_EARLY VSS 10f
Ciso_late ISO_LATE VSS 40f

* Sequencer and input registers on VDDP
Xctrl CLK RST_N VDDP_OK CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PRE_N wen_ctrl ren_window sae_window wde_ctrl a_q_ctrl0 a_q_ctrl1 a_q_ctrl2 a_q_ctrl3
+ d_q_ctrl0 d_q_ctrl1 d_q_ctrl2 d_q_ctrl3 d_q_ctrl4 d_q_ctrl5 d_q_ctrl6 d_q_ctrl7
+ d_q_ctrl8 d_q_ctrl9 d_q_ctrl10 d_q_ctrl11 d_q_ctrl12 d_q_ctrl13 d_q_ctrl14 d_q_ctrl15 busy_ctrl VDDP VSS lk_ctrl

* Firing gates of REN and SAE on VDDP, fed from the CLK pin
* The sequencer's clock gate stands only in front of the windows, which settle a cycle
* ahead of their edges. The REN gate drives its clamp's NAND2 (1 um) and 5 fF. The SAE
* gate drives 16 latch tails and 40 fF, which draw about 175 fC per edge at ss_cold, so its
* output PMOS is 1.5 times that of a sg13g2_buf_8.
Xfire_ren CLK ren_window ren_fire VDDP VSS lk_fire ws=1u wn=0.6u wp=2u
Xfire_sae CLK sae_window SAE VDDP VSS lk_fire ws=4u wn=3u wp=14u

* Wire estimates of the sequencer's outputs, plain C
* The firing gates and the REN clamp sit beside the sequencer, so their windows and the
* gated REN carry 5 fF each and the CLK branch to the gates 10 fF.
Cclk_fire CLK VSS 10f
Cren_window ren_window VSS 5f
Csae_window sae_window VSS 5f
Cren_fire ren_fire VSS 5f
Csae SAE VSS 40f
Cpre_n PRE_N VSS 40f

* Clamps of the wordline enables, on the early isolation
* Each drives 16 row gates and 20 fF of wire. REN is on the read path and gets more.
Xclamp_wen wen_ctrl ISO_EARLY WEN VDD VSS lk_clamp wg=0.6u wn=1u wp=2u
Xclamp_ren ren_fire ISO_EARLY REN VDD VSS lk_clamp wg=1u wn=2u wp=4u
Cwen WEN VSS 20f
Cren REN VSS 20f

* Clamps of the address and the write data, on the late isolation
* WDE drives 16 write drivers and 40 fF of wire. The others drive one gate group each.
Xclamp_a0 a_q_ctrl0 ISO_LATE A_Q0 VDD VSS lk_clamp
Xclamp_a1 a_q_ctrl1 ISO_LATE A_Q1 VDD VSS lk_clamp
Xclamp_a2 a_q_ctrl2 ISO_LATE A_Q2 VDD VSS lk_clamp
Xclamp_a3 a_q_ctrl3 ISO_LATE A_Q3 VDD VSS lk_clamp
Xclamp_wde wde_ctrl ISO_LATE WDE VDD VSS lk_clamp wg=0.6u wn=1u wp=2u
Ca_q0 A_Q0 VSS 15f
Ca_q1 A_Q1 VSS 15f
Ca_q2 A_Q2 VSS 15f
Ca_q3 A_Q3 VSS 15f
Cwde WDE VSS 40f

* Row decoder
Xdecoder A_Q0 A_Q1 A_Q2 A_Q3 WEN REN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS lk_decoder

* Rows 12 to 15 of columns 12 to 15, the drawn tile, which holds the far cell r15c15
Xtile WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15
+ BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 RBL12 RBL13 RBL14 RBL15 PRE_N VDDP VDD VSS lk_tile

* Rows 0 to 11 of column 15 in full
Xr0c15 WWL0 RWL0 BL15 BLB15 RBL15 VDD VSS lk_cell
Xr1c15 WWL1 RWL1 BL15 BLB15 RBL15 VDD VSS lk_cell
Xr2c15 WWL2 RWL2 BL15 BLB15 RBL15 VDD VSS lk_cell
Xr3c15 WWL3 RWL3 BL15 BLB15 RBL15 VDD VSS lk_cell
Xr4c15 WWL4 RWL4 BL15 BLB15 RBL15 VDD VSS lk_cell
Xr5c15 WWL5 RWL5 BL15 BLB15 RBL15 VDD VSS lk_cell
Xr6c15 WWL6 RWL6 BL15 BLB15 RBL15 VDD VSS lk_cell
Xr7c15 WWL7 RWL7 BL15 BLB15 RBL15 VDD VSS lk_cell
Xr8c15 WWL8 RWL8 BL15 BLB15 RBL15 VDD VSS lk_cell
Xr9c15 WWL9 RWL9 BL15 BLB15 RBL15 VDD VSS lk_cell
Xr10c15 WWL10 RWL10 BL15 BLB15 RBL15 VDD VSS lk_cell
Xr11c15 WWL11 RWL11 BL15 BLB15 RBL15 VDD VSS lk_cell

* Row 15 of columns 0 to 11 in full
Xr15c0 WWL15 RWL15 BL0 BLB0 RBL0 VDD VSS lk_cell
Xr15c1 WWL15 RWL15 BL1 BLB1 RBL1 VDD VSS lk_cell
Xr15c2 WWL15 RWL15 BL2 BLB2 RBL2 VDD VSS lk_cell
Xr15c3 WWL15 RWL15 BL3 BLB3 RBL3 VDD VSS lk_cell
Xr15c4 WWL15 RWL15 BL4 BLB4 RBL4 VDD VSS lk_cell
Xr15c5 WWL15 RWL15 BL5 BLB5 RBL5 VDD VSS lk_cell
Xr15c6 WWL15 RWL15 BL6 BLB6 RBL6 VDD VSS lk_cell
Xr15c7 WWL15 RWL15 BL7 BLB7 RBL7 VDD VSS lk_cell
Xr15c8 WWL15 RWL15 BL8 BLB8 RBL8 VDD VSS lk_cell
Xr15c9 WWL15 RWL15 BL9 BLB9 RBL9 VDD VSS lk_cell
Xr15c10 WWL15 RWL15 BL10 BLB10 RBL10 VDD VSS lk_cell
Xr15c11 WWL15 RWL15 BL11 BLB11 RBL11 VDD VSS lk_cell

* Precharge on VDDP
* Four quarters for each of columns 0 to 11, and for columns 12 to 15 the three that the
* tile does not hold
Xpre0_0 PRE_N RBL0 VDDP VDD lk_precharge
Xpre0_1 PRE_N RBL0 VDDP VDD lk_precharge
Xpre0_2 PRE_N RBL0 VDDP VDD lk_precharge
Xpre0_3 PRE_N RBL0 VDDP VDD lk_precharge
Xpre1_0 PRE_N RBL1 VDDP VDD lk_precharge
Xpre1_1 PRE_N RBL1 VDDP VDD lk_precharge
Xpre1_2 PRE_N RBL1 VDDP VDD lk_precharge
Xpre1_3 PRE_N RBL1 VDDP VDD lk_precharge
Xpre2_0 PRE_N RBL2 VDDP VDD lk_precharge
Xpre2_1 PRE_N RBL2 VDDP VDD lk_precharge
Xpre2_2 PRE_N RBL2 VDDP VDD lk_precharge
Xpre2_3 PRE_N RBL2 VDDP VDD lk_precharge
Xpre3_0 PRE_N RBL3 VDDP VDD lk_precharge
Xpre3_1 PRE_N RBL3 VDDP VDD lk_precharge
Xpre3_2 PRE_N RBL3 VDDP VDD lk_precharge
Xpre3_3 PRE_N RBL3 VDDP VDD lk_precharge
Xpre4_0 PRE_N RBL4 VDDP VDD lk_precharge
Xpre4_1 PRE_N RBL4 VDDP VDD lk_precharge
Xpre4_2 PRE_N RBL4 VDDP VDD lk_precharge
Xpre4_3 PRE_N RBL4 VDDP VDD lk_precharge
Xpre5_0 PRE_N RBL5 VDDP VDD lk_precharge
Xpre5_1 PRE_N RBL5 VDDP VDD lk_precharge
Xpre5_2 PRE_N RBL5 VDDP VDD lk_precharge
Xpre5_3 PRE_N RBL5 VDDP VDD lk_precharge
Xpre6_0 PRE_N RBL6 VDDP VDD lk_precharge
Xpre6_1 PRE_N RBL6 VDDP VDD lk_precharge
Xpre6_2 PRE_N RBL6 VDDP VDD lk_precharge
Xpre6_3 PRE_N RBL6 VDDP VDD lk_precharge
Xpre7_0 PRE_N RBL7 VDDP VDD lk_precharge
Xpre7_1 PRE_N RBL7 VDDP VDD lk_precharge
Xpre7_2 PRE_N RBL7 VDDP VDD lk_precharge
Xpre7_3 PRE_N RBL7 VDDP VDD lk_precharge
Xpre8_0 PRE_N RBL8 VDDP VDD lk_precharge
Xpre8_1 PRE_N RBL8 VDDP VDD lk_precharge
Xpre8_2 PRE_N RBL8 VDDP VDD lk_precharge
Xpre8_3 PRE_N RBL8 VDDP VDD lk_precharge
Xpre9_0 PRE_N RBL9 VDDP VDD lk_precharge
Xpre9_1 PRE_N RBL9 VDDP VDD lk_precharge
Xpre9_2 PRE_N RBL9 VDDP VDD lk_precharge
Xpre9_3 PRE_N RBL9 VDDP VDD lk_precharge
Xpre10_0 PRE_N RBL10 VDDP VDD lk_precharge
Xpre10_1 PRE_N RBL10 VDDP VDD lk_precharge
Xpre10_2 PRE_N RBL10 VDDP VDD lk_precharge
Xpre10_3 PRE_N RBL10 VDDP VDD lk_precharge
Xpre11_0 PRE_N RBL11 VDDP VDD lk_precharge
Xpre11_1 PRE_N RBL11 VDDP VDD lk_precharge
Xpre11_2 PRE_N RBL11 VDDP VDD lk_precharge
Xpre11_3 PRE_N RBL11 VDDP VDD lk_precharge
Xpre12_1 PRE_N RBL12 VDDP VDD lk_precharge
Xpre12_2 PRE_N RBL12 VDDP VDD lk_precharge
Xpre12_3 PRE_N RBL12 VDDP VDD lk_precharge
Xpre13_1 PRE_N RBL13 VDDP VDD lk_precharge
Xpre13_2 PRE_N RBL13 VDDP VDD lk_precharge
Xpre13_3 PRE_N RBL13 VDDP VDD lk_precharge
Xpre14_1 PRE_N RBL14 VDDP VDD lk_precharge
Xpre14_2 PRE_N RBL14 VDDP VDD lk_precharge
Xpre14_3 PRE_N RBL14 VDDP VDD lk_precharge
Xpre15_1 PRE_N RBL15 VDDP VDD lk_precharge
Xpre15_2 PRE_N RBL15 VDDP VDD lk_precharge
Xpre15_3 PRE_N RBL15 VDDP VDD lk_precharge

* Cells that stand as loads
* Kit devices with m stand for the access and read-port drains and gates of the cells that are
* not simulated, their leakage included. Plain C stands for the wire of every cell that is not in
* the tile, at the extracted tile's figures per cell: 3.24 fF on WWL, 1.62 fF on RWL, 1.95 fF
* on BL, 1.87 fF on BLB and 0.94 fF on RBL.

* Columns 0 to 11: rows 0 to 14 as loads, wire of 16 cells
Xload_bl0 BL0 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb0 BLB0 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl0 RBL0 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl0 BL0 VSS 31.2f
Cwire_blb0 BLB0 VSS 29.9f
Cwire_rbl0 RBL0 VSS 15.0f
Xload_bl1 BL1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb1 BLB1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl1 RBL1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl1 BL1 VSS 31.2f
Cwire_blb1 BLB1 VSS 29.9f
Cwire_rbl1 RBL1 VSS 15.0f
Xload_bl2 BL2 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb2 BLB2 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl2 RBL2 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl2 BL2 VSS 31.2f
Cwire_blb2 BLB2 VSS 29.9f
Cwire_rbl2 RBL2 VSS 15.0f
Xload_bl3 BL3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb3 BLB3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl3 RBL3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl3 BL3 VSS 31.2f
Cwire_blb3 BLB3 VSS 29.9f
Cwire_rbl3 RBL3 VSS 15.0f
Xload_bl4 BL4 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb4 BLB4 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl4 RBL4 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl4 BL4 VSS 31.2f
Cwire_blb4 BLB4 VSS 29.9f
Cwire_rbl4 RBL4 VSS 15.0f
Xload_bl5 BL5 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb5 BLB5 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl5 RBL5 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl5 BL5 VSS 31.2f
Cwire_blb5 BLB5 VSS 29.9f
Cwire_rbl5 RBL5 VSS 15.0f
Xload_bl6 BL6 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb6 BLB6 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl6 RBL6 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl6 BL6 VSS 31.2f
Cwire_blb6 BLB6 VSS 29.9f
Cwire_rbl6 RBL6 VSS 15.0f
Xload_bl7 BL7 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb7 BLB7 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl7 RBL7 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl7 BL7 VSS 31.2f
Cwire_blb7 BLB7 VSS 29.9f
Cwire_rbl7 RBL7 VSS 15.0f
Xload_bl8 BL8 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb8 BLB8 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl8 RBL8 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl8 BL8 VSS 31.2f
Cwire_blb8 BLB8 VSS 29.9f
Cwire_rbl8 RBL8 VSS 15.0f
Xload_bl9 BL9 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb9 BLB9 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl9 RBL9 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl9 BL9 VSS 31.2f
Cwire_blb9 BLB9 VSS 29.9f
Cwire_rbl9 RBL9 VSS 15.0f
Xload_bl10 BL10 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb10 BLB10 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl10 RBL10 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl10 BL10 VSS 31.2f
Cwire_blb10 BLB10 VSS 29.9f
Cwire_rbl10 RBL10 VSS 15.0f
Xload_bl11 BL11 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_blb11 BLB11 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=30
Xload_rbl11 RBL11 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_bl11 BL11 VSS 31.2f
Cwire_blb11 BLB11 VSS 29.9f
Cwire_rbl11 RBL11 VSS 15.0f

* Columns 12 to 14: rows 0 to 11 as loads, wire of 12 cells
Xload_bl12 BL12 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_blb12 BLB12 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_rbl12 RBL12 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_bl12 BL12 VSS 23.4f
Cwire_blb12 BLB12 VSS 22.4f
Cwire_rbl12 RBL12 VSS 11.3f
Xload_bl13 BL13 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_blb13 BLB13 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_rbl13 RBL13 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_bl13 BL13 VSS 23.4f
Cwire_blb13 BLB13 VSS 22.4f
Cwire_rbl13 RBL13 VSS 11.3f
Xload_bl14 BL14 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_blb14 BLB14 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=24
Xload_rbl14 RBL14 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_bl14 BL14 VSS 23.4f
Cwire_blb14 BLB14 VSS 22.4f
Cwire_rbl14 RBL14 VSS 11.3f

* Column 15: wire of its 12 full cells outside the tile
Cwire_bl15 BL15 VSS 23.4f
Cwire_blb15 BLB15 VSS 22.4f
Cwire_rbl15 RBL15 VSS 11.3f

* Rows 0 to 11: columns 0 to 14 as loads, wire of 16 cells
Xload_wwl0 VSS WWL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl0 VSS RWL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl0 WWL0 VSS 51.8f
Cwire_rwl0 RWL0 VSS 25.9f
Xload_wwl1 VSS WWL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl1 VSS RWL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl1 WWL1 VSS 51.8f
Cwire_rwl1 RWL1 VSS 25.9f
Xload_wwl2 VSS WWL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl2 VSS RWL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl2 WWL2 VSS 51.8f
Cwire_rwl2 RWL2 VSS 25.9f
Xload_wwl3 VSS WWL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl3 VSS RWL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl3 WWL3 VSS 51.8f
Cwire_rwl3 RWL3 VSS 25.9f
Xload_wwl4 VSS WWL4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl4 VSS RWL4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl4 WWL4 VSS 51.8f
Cwire_rwl4 RWL4 VSS 25.9f
Xload_wwl5 VSS WWL5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl5 VSS RWL5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl5 WWL5 VSS 51.8f
Cwire_rwl5 RWL5 VSS 25.9f
Xload_wwl6 VSS WWL6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl6 VSS RWL6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl6 WWL6 VSS 51.8f
Cwire_rwl6 RWL6 VSS 25.9f
Xload_wwl7 VSS WWL7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl7 VSS RWL7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl7 WWL7 VSS 51.8f
Cwire_rwl7 RWL7 VSS 25.9f
Xload_wwl8 VSS WWL8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl8 VSS RWL8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl8 WWL8 VSS 51.8f
Cwire_rwl8 RWL8 VSS 25.9f
Xload_wwl9 VSS WWL9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl9 VSS RWL9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl9 WWL9 VSS 51.8f
Cwire_rwl9 RWL9 VSS 25.9f
Xload_wwl10 VSS WWL10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl10 VSS RWL10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl10 WWL10 VSS 51.8f
Cwire_rwl10 RWL10 VSS 25.9f
Xload_wwl11 VSS WWL11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=60
Xload_rwl11 VSS RWL11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=15
Cwire_wwl11 WWL11 VSS 51.8f
Cwire_rwl11 RWL11 VSS 25.9f

* Rows 12 to 14: columns 0 to 11 as loads, wire of 12 cells
Xload_wwl12 VSS WWL12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=48
Xload_rwl12 VSS RWL12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_wwl12 WWL12 VSS 38.9f
Cwire_rwl12 RWL12 VSS 19.4f
Xload_wwl13 VSS WWL13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=48
Xload_rwl13 VSS RWL13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_wwl13 WWL13 VSS 38.9f
Cwire_rwl13 RWL13 VSS 19.4f
Xload_wwl14 VSS WWL14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=48
Xload_rwl14 VSS RWL14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=12
Cwire_wwl14 WWL14 VSS 38.9f
Cwire_rwl14 RWL14 VSS 19.4f

* Row 15: wire of its 12 full cells outside the tile
Cwire_wwl15 WWL15 VSS 38.9f
Cwire_rwl15 RWL15 VSS 19.4f

* Column periphery
* The write drivers stay on VDD and the sense latches are on VDDP. D_Q is clamped at the
* drivers, and each latch's output stage on VDD holds DOUT low in retention. D_Q carries
* 15 fF of wire and DOUT 10 fF inside the macro.
Xclamp_d0 d_q_ctrl0 ISO_LATE D_Q0 VDD VSS lk_clamp
Cd_q0 D_Q0 VSS 15f
Xdriver0 D_Q0 WDE BL0 BLB0 VDD VSS lk_write_driver
Xsense0 RBL0 VREF SAE ISO_LATE DOUT0 VDDP VDD VSS lk_sense
Cdout0 DOUT0 VSS 10f
Xclamp_d1 d_q_ctrl1 ISO_LATE D_Q1 VDD VSS lk_clamp
Cd_q1 D_Q1 VSS 15f
Xdriver1 D_Q1 WDE BL1 BLB1 VDD VSS lk_write_driver
Xsense1 RBL1 VREF SAE ISO_LATE DOUT1 VDDP VDD VSS lk_sense
Cdout1 DOUT1 VSS 10f
Xclamp_d2 d_q_ctrl2 ISO_LATE D_Q2 VDD VSS lk_clamp
Cd_q2 D_Q2 VSS 15f
Xdriver2 D_Q2 WDE BL2 BLB2 VDD VSS lk_write_driver
Xsense2 RBL2 VREF SAE ISO_LATE DOUT2 VDDP VDD VSS lk_sense
Cdout2 DOUT2 VSS 10f
Xclamp_d3 d_q_ctrl3 ISO_LATE D_Q3 VDD VSS lk_clamp
Cd_q3 D_Q3 VSS 15f
Xdriver3 D_Q3 WDE BL3 BLB3 VDD VSS lk_write_driver
Xsense3 RBL3 VREF SAE ISO_LATE DOUT3 VDDP VDD VSS lk_sense
Cdout3 DOUT3 VSS 10f
Xclamp_d4 d_q_ctrl4 ISO_LATE D_Q4 VDD VSS lk_clamp
Cd_q4 D_Q4 VSS 15f
Xdriver4 D_Q4 WDE BL4 BLB4 VDD VSS lk_write_driver
Xsense4 RBL4 VREF SAE ISO_LATE DOUT4 VDDP VDD VSS lk_sense
Cdout4 DOUT4 VSS 10f
Xclamp_d5 d_q_ctrl5 ISO_LATE D_Q5 VDD VSS lk_clamp
Cd_q5 D_Q5 VSS 15f
Xdriver5 D_Q5 WDE BL5 BLB5 VDD VSS lk_write_driver
Xsense5 RBL5 VREF SAE ISO_LATE DOUT5 VDDP VDD VSS lk_sense
Cdout5 DOUT5 VSS 10f
Xclamp_d6 d_q_ctrl6 ISO_LATE D_Q6 VDD VSS lk_clamp
Cd_q6 D_Q6 VSS 15f
Xdriver6 D_Q6 WDE BL6 BLB6 VDD VSS lk_write_driver
Xsense6 RBL6 VREF SAE ISO_LATE DOUT6 VDDP VDD VSS lk_sense
Cdout6 DOUT6 VSS 10f
Xclamp_d7 d_q_ctrl7 ISO_LATE D_Q7 VDD VSS lk_clamp
Cd_q7 D_Q7 VSS 15f
Xdriver7 D_Q7 WDE BL7 BLB7 VDD VSS lk_write_driver
Xsense7 RBL7 VREF SAE ISO_LATE DOUT7 VDDP VDD VSS lk_sense
Cdout7 DOUT7 VSS 10f
Xclamp_d8 d_q_ctrl8 ISO_LATE D_Q8 VDD VSS lk_clamp
Cd_q8 D_Q8 VSS 15f
Xdriver8 D_Q8 WDE BL8 BLB8 VDD VSS lk_write_driver
Xsense8 RBL8 VREF SAE ISO_LATE DOUT8 VDDP VDD VSS lk_sense
Cdout8 DOUT8 VSS 10f
Xclamp_d9 d_q_ctrl9 ISO_LATE D_Q9 VDD VSS lk_clamp
Cd_q9 D_Q9 VSS 15f
Xdriver9 D_Q9 WDE BL9 BLB9 VDD VSS lk_write_driver
Xsense9 RBL9 VREF SAE ISO_LATE DOUT9 VDDP VDD VSS lk_sense
Cdout9 DOUT9 VSS 10f
Xclamp_d10 d_q_ctrl10 ISO_LATE D_Q10 VDD VSS lk_clamp
Cd_q10 D_Q10 VSS 15f
Xdriver10 D_Q10 WDE BL10 BLB10 VDD VSS lk_write_driver
Xsense10 RBL10 VREF SAE ISO_LATE DOUT10 VDDP VDD VSS lk_sense
Cdout10 DOUT10 VSS 10f
Xclamp_d11 d_q_ctrl11 ISO_LATE D_Q11 VDD VSS lk_clamp
Cd_q11 D_Q11 VSS 15f
Xdriver11 D_Q11 WDE BL11 BLB11 VDD VSS lk_write_driver
Xsense11 RBL11 VREF SAE ISO_LATE DOUT11 VDDP VDD VSS lk_sense
Cdout11 DOUT11 VSS 10f
Xclamp_d12 d_q_ctrl12 ISO_LATE D_Q12 VDD VSS lk_clamp
Cd_q12 D_Q12 VSS 15f
Xdriver12 D_Q12 WDE BL12 BLB12 VDD VSS lk_write_driver
Xsense12 RBL12 VREF SAE ISO_LATE DOUT12 VDDP VDD VSS lk_sense
Cdout12 DOUT12 VSS 10f
Xclamp_d13 d_q_ctrl13 ISO_LATE D_Q13 VDD VSS lk_clamp
Cd_q13 D_Q13 VSS 15f
Xdriver13 D_Q13 WDE BL13 BLB13 VDD VSS lk_write_driver
Xsense13 RBL13 VREF SAE ISO_LATE DOUT13 VDDP VDD VSS lk_sense
Cdout13 DOUT13 VSS 10f
Xclamp_d14 d_q_ctrl14 ISO_LATE D_Q14 VDD VSS lk_clamp
Cd_q14 D_Q14 VSS 15f
Xdriver14 D_Q14 WDE BL14 BLB14 VDD VSS lk_write_driver
Xsense14 RBL14 VREF SAE ISO_LATE DOUT14 VDDP VDD VSS lk_sense
Cdout14 DOUT14 VSS 10f
Xclamp_d15 d_q_ctrl15 ISO_LATE D_Q15 VDD VSS lk_clamp
Cd_q15 D_Q15 VSS 15f
Xdriver15 D_Q15 WDE BL15 BLB15 VDD VSS lk_write_driver
Xsense15 RBL15 VREF SAE ISO_LATE DOUT15 VDDP VDD VSS lk_sense
Cdout15 DOUT15 VSS 10f

* VREF decoupling, 0.30 pF or 16 RBL capacitances of about 20 fF, so the kick of 16 latches stays common mode
XCvref VREF VSS cap_cmim w=14u l=14u

.ends lk_macro

* lk_ctrl converted from flow_final.v and flow_final.spef
.include sg13g2_stdcell.spice

.subckt lk_ctrl CLK A0 A1 PRE_N BUSY VDD VSS
Xclkbuf_0_CLK clknet_0_CLK CLK VDD VSS sg13g2_buf_4
Xrun__DFF_PN0 run clknet_0_CLK A0 net1 VDD VSS sg13g2_dfrbpq_1
Xrelease_q_1___DFF_PN0 release_q_1 clknet_0_CLK A1 net1 VDD VSS sg13g2_dfrbpq_1
Xtie_reset net1 VDD VSS sg13g2_tiehi
Xn1 net4 run release_q_1 VDD VSS sg13g2_or2_1
Xdrive_busy BUSY net4 VDD VSS sg13g2_buf_2
Xdrive_pre_n PRE_N run VDD VSS sg13g2_buf_16

* Extracted net capacitance
CA0 A0 VSS 3.4000f
CA1 A1 VSS 1.9000f
CBUSY BUSY VSS 2.1000f
CCLK CLK VSS 8.3000f
CPRE_N PRE_N VSS 2.2000f
Cclknet_0_CLK clknet_0_CLK VSS 12.0000f
Cnet1 net1 VSS 0.4000f
Cnet4 net4 VSS 0.7000f
Crelease_q_1 release_q_1 VSS 1.1000f
Crun run VSS 1.5000f
.ends lk_ctrl

* lk_ctrl reduced to two drivers

.subckt sg13g2_buf_2 X A VDD VSS
.ends sg13g2_buf_2

.subckt lk_ctrl CLK A0 A1 PRE_N
+ BUSY VDD VSS
Xc0 n1 A0 VDD VSS sg13g2_inv_1
Xdrive_busy BUSY n77 VDD VSS sg13g2_buf_2
Xdrive_pre_n PRE_N run VDD VSS sg13g2_buf_16
.ends lk_ctrl

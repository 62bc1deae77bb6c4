# lk_ctrl output driver sizes

# Retype each driver to its kit cell
# PRE_N drives 64 precharge gates and WDE 16 write drivers, each with 40 fF, and WEN
# its clamp into 16 NAND3 inputs and 20 fF. The REN and SAE windows drive only the
# firing gates beside the sequencer, a cycle ahead of their edges. PRE_N has more than a
# cycle to rise before the read wordline, so it gets a buf_4, since a larger driver only
# adds read energy.
chtype -set sg13g2_buf_4 lk_ctrl/drive_pre_n
chtype -set sg13g2_buf_2 lk_ctrl/drive_sae
chtype -set sg13g2_buf_8 lk_ctrl/drive_wde
chtype -set sg13g2_inv_8 lk_ctrl/drive_wen
chtype -set sg13g2_buf_2 lk_ctrl/drive_ren
chtype -set sg13g2_buf_2 lk_ctrl/drive_busy

# Retype the request's buffer
chtype -set sg13g2_buf_1 lk_ctrl/buffer_cs

# Retype the clock gates
# The platform lists the kit's clock gate as a cell not to use, which only keeps
# synthesis and repair from choosing it.
chtype -set sg13g2_lgcp_1 lk_ctrl/gate_capture
chtype -set sg13g2_lgcp_1 lk_ctrl/gate_data
chtype -set sg13g2_lgcp_1 lk_ctrl/gate_sync
chtype -set sg13g2_lgcp_1 lk_ctrl/gate_state

hierarchy -check -top lk_ctrl

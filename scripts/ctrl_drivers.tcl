# lk_ctrl output driver sizes

# Retype each driver to its kit cell
# PRE_N drives 64 precharge gates and 40 fF of wire, SAE 16 latches and WDE 16 write
# drivers, each with 40 fF, and WEN and REN their clamps into 16 NAND3 inputs and 20 fF.
chtype -set sg13g2_buf_16 lk_ctrl/drive_pre_n
chtype -set sg13g2_buf_8 lk_ctrl/drive_sae
chtype -set sg13g2_buf_8 lk_ctrl/drive_wde
chtype -set sg13g2_inv_8 lk_ctrl/drive_wen
chtype -set sg13g2_inv_8 lk_ctrl/drive_ren
chtype -set sg13g2_buf_2 lk_ctrl/drive_busy
hierarchy -check -top lk_ctrl

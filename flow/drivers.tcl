# lk_ctrl output driver sizes

# Retype each driver to the kit cell that scripts/synth_ctrl.tcl gives it
chtype -set sg13g2_buf_16 lk_ctrl/drive_pre_n
chtype -set sg13g2_buf_8 lk_ctrl/drive_sae
chtype -set sg13g2_buf_8 lk_ctrl/drive_wde
chtype -set sg13g2_inv_8 lk_ctrl/drive_wen
chtype -set sg13g2_inv_8 lk_ctrl/drive_ren
chtype -set sg13g2_buf_2 lk_ctrl/drive_busy
hierarchy -check -top lk_ctrl

* Lilkeep 4 x 4 cell tile with its share of precharge

.subckt lk_tile WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RBL0 RBL1 RBL2 RBL3 PRE_N VDDP VDD VSS

* Cells, row r and column c
Xr0c0 WWL0 RWL0 BL0 BLB0 RBL0 VDD VSS lk_cell
Xr0c1 WWL0 RWL0 BL1 BLB1 RBL1 VDD VSS lk_cell
Xr0c2 WWL0 RWL0 BL2 BLB2 RBL2 VDD VSS lk_cell
Xr0c3 WWL0 RWL0 BL3 BLB3 RBL3 VDD VSS lk_cell
Xr1c0 WWL1 RWL1 BL0 BLB0 RBL0 VDD VSS lk_cell
Xr1c1 WWL1 RWL1 BL1 BLB1 RBL1 VDD VSS lk_cell
Xr1c2 WWL1 RWL1 BL2 BLB2 RBL2 VDD VSS lk_cell
Xr1c3 WWL1 RWL1 BL3 BLB3 RBL3 VDD VSS lk_cell
Xr2c0 WWL2 RWL2 BL0 BLB0 RBL0 VDD VSS lk_cell
Xr2c1 WWL2 RWL2 BL1 BLB1 RBL1 VDD VSS lk_cell
Xr2c2 WWL2 RWL2 BL2 BLB2 RBL2 VDD VSS lk_cell
Xr2c3 WWL2 RWL2 BL3 BLB3 RBL3 VDD VSS lk_cell
Xr3c0 WWL3 RWL3 BL0 BLB0 RBL0 VDD VSS lk_cell
Xr3c1 WWL3 RWL3 BL1 BLB1 RBL1 VDD VSS lk_cell
Xr3c2 WWL3 RWL3 BL2 BLB2 RBL2 VDD VSS lk_cell
Xr3c3 WWL3 RWL3 BL3 BLB3 RBL3 VDD VSS lk_cell

* One quarter of each column's precharge, so four stacked tiles hold the whole of it
Xpre0 PRE_N RBL0 VDDP VDD lk_precharge
Xpre1 PRE_N RBL1 VDDP VDD lk_precharge
Xpre2 PRE_N RBL2 VDDP VDD lk_precharge
Xpre3 PRE_N RBL3 VDDP VDD lk_precharge

.ends lk_tile

* Lilkeep column of four tiles, 16 rows by 4 columns

.subckt lk_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RBL0 RBL1 RBL2 RBL3 PRE_N VDDP VDD VSS

* Rows 0 to 3
Xtile0 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RBL0 RBL1 RBL2 RBL3 PRE_N VDDP VDD VSS lk_tile

* Rows 4 to 7
Xtile1 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RBL0 RBL1 RBL2 RBL3 PRE_N VDDP VDD VSS lk_tile

* Rows 8 to 11
Xtile2 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RBL0 RBL1 RBL2 RBL3 PRE_N VDDP VDD VSS lk_tile

* Rows 12 to 15
Xtile3 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RBL0 RBL1 RBL2 RBL3 PRE_N VDDP VDD VSS lk_tile

.ends lk_column

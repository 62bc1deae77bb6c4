* Lilkeep estimated wire loads of one undrawn tile

* Placed beside each schematic lk_tile and dropped once the tile's extracted netlist stands in.
* Cell pitch taken as 4.8 um across and 3.6 um up, wires at 0.2 fF/um with coupling.
.subckt lk_tile_wires WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RBL0 RBL1 RBL2 RBL3 VSS

* Wordlines on Metal2, 19.2 um across four cells
Cwwl0 WWL0 VSS 3.8f
Cwwl1 WWL1 VSS 3.8f
Cwwl2 WWL2 VSS 3.8f
Cwwl3 WWL3 VSS 3.8f
Crwl0 RWL0 VSS 3.8f
Crwl1 RWL1 VSS 3.8f
Crwl2 RWL2 VSS 3.8f
Crwl3 RWL3 VSS 3.8f

* Bitlines on Metal3, 14.4 um up four cells
Cbl0 BL0 VSS 2.9f
Cbl1 BL1 VSS 2.9f
Cbl2 BL2 VSS 2.9f
Cbl3 BL3 VSS 2.9f
Cblb0 BLB0 VSS 2.9f
Cblb1 BLB1 VSS 2.9f
Cblb2 BLB2 VSS 2.9f
Cblb3 BLB3 VSS 2.9f
Crbl0 RBL0 VSS 2.9f
Crbl1 RBL1 VSS 2.9f
Crbl2 RBL2 VSS 2.9f
Crbl3 RBL3 VSS 2.9f

.ends lk_tile_wires

# lk_ctrl clock gates back on the clock pin

# Connect each gate to the CLK pin's own net
set block [ord::get_db_block]
set root [$block findNet CLK]
if { $root == "NULL" } {
  error "no net CLK"
}
foreach name {gate_capture gate_data gate_sync gate_state} {
  [[$block findInst $name] findITerm CLK] connect $root
  puts "clock gate $name: clock pin on CLK"
}

# Repair timing with the gates in place
# The flow's own repair after the tree is skipped, so that it sees the gates.
set ::clock_tree_built 1
source $::env(DESIGN_DIR)/lk_ctrl.sdc
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

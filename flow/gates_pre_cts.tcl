# lk_ctrl clock gates off the tree

# Take each gate's clock pin off the CLK net
set block [ord::get_db_block]
foreach name {gate_capture gate_data gate_sync gate_state} {
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    error "no clock gate $name"
  }
  set pin [$inst findITerm CLK]
  puts "clock gate $name: clock pin off [[$pin getNet] getName] while the tree is built"
  $pin disconnect
}

# lk_ctrl output drivers, fixed, and clock gates

set drivers [get_cells drive_*]
if { [llength $drivers] != 6 } {
  error "expected 6 sized output drivers, found [llength $drivers]"
}
set gates [get_cells gate_*]
if { [llength $gates] != 2 } {
  error "expected 2 clock gates, found [llength $gates]"
}

# Connect the supplies first
# global_connect skips an instance that is fixed, and the flow's own calls come
# later, so the drivers' VDD and VSS pins are joined here.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Keep the sized drivers through repair and buffer removal
set_dont_touch $drivers

# lk_ctrl sized drivers, the request's buffer and clock gates

set drivers [get_cells drive_*]
if { [llength $drivers] != 6 } {
  error "expected 6 sized output drivers, found [llength $drivers]"
}
set buffers [get_cells buffer_*]
if { [llength $buffers] != 1 } {
  error "expected 1 input buffer, found [llength $buffers]"
}
set gates [get_cells gate_*]
if { [llength $gates] != 4 } {
  error "expected 4 clock gates, found [llength $gates]"
}

# Connect the supplies first
# global_connect skips an instance that is fixed, and the flow's own calls come
# later, so the drivers' VDD and VSS pins are joined here.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Keep the sized drivers and the buffer through repair and buffer removal
set_dont_touch $drivers
set_dont_touch $buffers

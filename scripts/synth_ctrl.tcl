# lk_ctrl synthesis to the kit's standard cells

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build build/ctrl

# Read the kit cells and the RTL
# The output drivers stay black boxes so that each can take its own buffer size below.
read_liberty -lib $liberty
read_slang rtl/lk_ctrl.sv --top lk_ctrl --blackboxed-module lk_output_driver \
    --blackboxed-module lk_output_inverter
hierarchy -check -top lk_ctrl

# Synthesise and gate the enabled registers
# Only A_Q, write_q and D_Q carry an enable, so the counter, run, WDE and SAE
# registers stay on the free-running clock.
synth -top lk_ctrl
clockgate -pos sg13g2_lgcp_1 GATE:CLK:GCLK

# Map to the kit
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# Size the output buffers
source scripts/ctrl_drivers.tcl

# Tie constants and check
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert -noinit
tee -o $build/cells.txt stat -liberty $liberty

# Write the netlists
# The kit's cell boxes are dropped first, so the JSON holds lk_ctrl alone.
delete =A:blackbox
write_verilog -noattr -noexpr $build/lk_ctrl.v
write_json $build/lk_ctrl.json

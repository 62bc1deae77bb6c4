# lk_ctrl on the stock flow, ihp-sg13g2

export DESIGN_NAME = lk_ctrl
export PLATFORM = ihp-sg13g2

# Design sources, copied beside this file at run time
export VERILOG_FILES = design/lk_ctrl.sv
export SDC_FILE = design/lk_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the sized output drivers and the clock gates
# The driver and gate modules enter synthesis as black boxes and are retyped to kit cells
# before mapping. They are then fixed against resizing.
# The ports get no buffers. Each output's sized driver is its buffer, and an input
# buffer would only add to the energy of every address and data change.
export SYNTH_BLACKBOXES = lk_input_buffer lk_output_driver lk_output_inverter lk_clock_gate
export SYNTH_CANONICALIZE_TCL = design/drivers.tcl
export POST_SYNTH_TCL = design/keep_drivers.tcl
export DONT_BUFFER_PORTS = 1

# Time the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The core is 17 rows high, the height of the 16-row array that the sequencer sits
# beside, and 168 sites wide, so that the cells fill about two thirds of it after
# timing repair. The margin of about 18 um holds the platform's power ring.
export DIE_AREA = 0 0 116.16 102.06
export CORE_AREA = 17.76 18.90 98.40 83.16
export PLACE_DENSITY = 0.72

# Clock tree
# Every register sits behind one of the kit's clock gates. The gates are taken off the
# CLK net while the tree step runs and put back on the CLK pin's own net after it, so the
# step finds no sink and builds no tree. Left on, the step put buffers in front of the
# gates, which doubled the clock latency and failed setup and hold. Timing repair then
# runs after the gates are back, in the post-tree hook.
export PRE_CTS_TCL = design/gates_pre_cts.tcl
export POST_CTS_TCL = design/gates_post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Tracks and routing on the cells' grid
export MAKE_TRACKS = design/tracks.tcl
export FASTROUTE_TCL = design/fastroute.tcl

# Fill without decap cells
# The flow fills after detailed routing, where the kit's decap cells are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report both corners at the end
export POST_FINAL_REPORT_TCL = design/corners.tcl

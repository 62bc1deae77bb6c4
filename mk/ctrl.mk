# lk_ctrl build, logic bench and tests

CTRL_BUILD := build/ctrl
CTRL_PORTS := CLK RST_N VDDP_OK CS WE A D PRE_N WEN REN_EN SAE_EN WDE A_Q D_Q BUSY

.PHONY: ctrl ctrl-test logic

ctrl: $(CTRL_BUILD)/lk_ctrl.v $(CTRL_BUILD)/lk_ctrl.spice

# Synthesise
# Yosys writes the Verilog and the JSON netlist in one run.
$(CTRL_BUILD)/lk_ctrl.v $(CTRL_BUILD)/lk_ctrl.json &: rtl/lk_ctrl.sv scripts/synth_ctrl.tcl scripts/ctrl_drivers.tcl
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/synth.log -c scripts/synth_ctrl.tcl
	@cat $(CTRL_BUILD)/cells.txt

# Write the transistor netlist
$(CTRL_BUILD)/lk_ctrl.spice: $(CTRL_BUILD)/lk_ctrl.json scripts/ctrl_netlist.py
	python3 scripts/ctrl_netlist.py $< $@ --ports "$(CTRL_PORTS)"

# Test the scripts
ctrl-test:
	python3 -m pytest -q tests/test_ctrl_netlist.py tests/test_logic_bench.py

# Run the logic bench
logic: ctrl
	python3 scripts/logic_bench.py

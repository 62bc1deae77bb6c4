# lk_ctrl build, logic bench and tests

CTRL_BUILD := build/ctrl
CTRL_PORTS := CLK RST_N VDDP_OK CS WE A D PRE_N WEN REN_EN SAE_EN WDE A_Q D_Q BUSY
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/lk_ctrl/base
FLOW_SOURCES := rtl/lk_ctrl.sv scripts/ctrl_drivers.tcl flow/build.sh flow/config.mk flow/lk_ctrl.sdc \
	$(wildcard flow/*.tcl)

.PHONY: ctrl ctrl-test logic

ctrl: $(CTRL_BUILD)/lk_ctrl.v $(CTRL_BUILD)/lk_ctrl.spice

# Place and route
# The flow synthesises, places, builds the clock tree, routes and extracts in one run.
$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: $(FLOW_SOURCES)
	bash flow/build.sh $(FLOW_WORK)

# Take the routed netlist
$(CTRL_BUILD)/lk_ctrl.v: $(FLOW_RESULTS)/6_final.v
	mkdir -p $(CTRL_BUILD)
	cp $< $@

# Write the transistor netlist with the extracted wire
$(CTRL_BUILD)/lk_ctrl.spice: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef scripts/ctrl_netlist.py
	mkdir -p $(CTRL_BUILD)
	python3 scripts/ctrl_netlist.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $@ \
		--ports "$(CTRL_PORTS)"

# Test the scripts
ctrl-test:
	python3 -m pytest -q tests/test_ctrl_netlist.py tests/test_logic_bench.py

# Run the logic bench
logic: ctrl
	python3 scripts/logic_bench.py

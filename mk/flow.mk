# lk_ctrl on the stock OpenROAD flow

.PHONY: flow flow-test

# Run the flow and print its figures
flow:
	bash flow/lk_ctrl.sh

# Test the report reader
flow-test:
	python3 -m pytest -q tests/test_flow.py

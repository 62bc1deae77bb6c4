# Lilkeep build, benches and sign-off

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build reset-schedule pytest signoff test macro-typical clean

all: build macro-typical

include mk/ctrl.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk
include mk/datasheet.mk

build: ctrl reset-schedule layout

# Write the reset bench's host inputs
reset-schedule: build/reset/schedule.inc

build/reset/schedule.inc: measure/reset.py
	python3 -m measure.reset sources $@

# Run the macro bench at typical
macro-typical: build
	signoff sim signoff/lilkeep.toml macro --corner tt --out build/signoff/macro-typical

# Test the measurements
pytest:
	python3 -m pytest -q tests

# Sign off every configuration
# The pending list is printed first, since it holds every figure not yet met.
signoff: build
	@echo "== signoff/pending"
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: build pytest signoff

clean:
	rm -rf build

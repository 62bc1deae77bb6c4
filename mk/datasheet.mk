# Datasheet figures and electrical table

RUN ?= build/signoff/lilkeep
SWEEP ?= build/model/sweep.csv
RUN_NAME ?= the run in $(RUN)
READ_TABLE ?=
ONLY ?=

.PHONY: datasheet-figures datasheet-packages

# Install the plotting packages
datasheet-packages:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements-doc.txt

# Draw the figures and write doc/electrical.rst
# READ_TABLE replaces the model bench's read table, and ONLY limits the outputs (margin,strike,table).
datasheet-figures: datasheet-packages
	python3 scripts/datasheet_figures.py --run "$(RUN)" --sweep "$(SWEEP)" --run-name "$(RUN_NAME)" \
		$(if $(READ_TABLE),--read-table "$(READ_TABLE)") $(if $(ONLY),--only "$(ONLY)")

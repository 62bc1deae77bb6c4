# Lilkeep model over supply and temperature

MODEL_BUILD := build/model
MODEL_VDD := 1.0,1.08,1.16,1.24,1.32
MODEL_TEMP := -20,27,85
MODEL_POINTS := 30

.PHONY: model-sweep model-test

# Sweep the model at tt and ss
# Each point runs the model bench's block and mismatch runs alone, about 4 CPU-minutes.
# transistor_read=0 leaves out the access slice's read. The ss points take the ss_cold
# corner's worst-case passives.
# signoff sim then exits 1, because model_access gets no figure without the transistor read,
# so only a higher status stops here. The sweep step fails unless every point wrote its record.
model-sweep: build
	@echo "model-sweep: figures from the model, block and mismatch runs only, access read skipped (transistor_read=0)"
	signoff sim signoff/lilkeep.toml model --corner tt,ss_cold --at vdd=$(MODEL_VDD) --at temp=$(MODEL_TEMP) \
		--at transistor_read=0 -j 2 --out $(MODEL_BUILD)/signoff; \
	status=$$?; if [ $$status -gt 1 ]; then exit $$status; fi
	python3 -m measure.model sweep $(MODEL_BUILD)/signoff $(MODEL_BUILD)/sweep.csv $(MODEL_POINTS)

# Test the model's equations
model-test:
	python3 -m pytest -q tests/test_model.py

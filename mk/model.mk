# SystemVerilog model of the loop, from a parameter file, at the typical corner
MODEL_PARAMS ?= tests/cases/model_params_nominal.json
MODEL_SIMULATOR ?= icarus
MODEL_SEEDS ?= 100
MODEL_FLAGS ?=
MODEL_RUN := PYTHONPATH=python $(PYTHON) -m bealoop.model --params $(MODEL_PARAMS) --simulator $(MODEL_SIMULATOR)

.PHONY: model model-level model-seeds

model: setup
	$(MODEL_RUN) tone $(MODEL_FLAGS) --dir build/model/tt

# SNDR against input level, -80 dBFS to overload
model-level: setup
	$(MODEL_RUN) level --dir build/model/level

# SNDR over DAC unit and comparator offset draws
model-seeds: setup
	$(MODEL_RUN) seeds --seeds $(MODEL_SEEDS) --dir build/model/seeds

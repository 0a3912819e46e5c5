# datasheet tables and plots, from the main configuration's sign-off run and the records below
SIGNOFF_OUT ?= build/signoff/bealoop
MODEL_TT_PARAMS ?= $(SIGNOFF_OUT)/spec/model/tt/params.json

.PHONY: trim-table datasheet seed-spread

# the pole at all eight codes and four corners, for the trim table
trim-table: setup all
	signoff sim benches/datasheet/datasheet.toml trim_table --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/trim_table

# The model records use the parameters that the sign-off run's model bench found at tt.
datasheet: setup
	$(MAKE) model MODEL_PARAMS=$(MODEL_TT_PARAMS) MODEL_FLAGS=--plot
	$(MAKE) model-level MODEL_PARAMS=$(MODEL_TT_PARAMS)
	PYTHONPATH=python $(PYTHON) -m bealoop.datasheet --signoff $(SIGNOFF_OUT) --trim-table build/trim_table \
		--level build/model/level/level.md --out doc/datasheet
	cp build/model/tt/spectrum.png doc/datasheet/spectrum.png
	cp build/model/level/level.png doc/datasheet/level.png

# SNDR at tt over the transistor benches' mismatch draws, one seed a run (about 45 CPU-seconds each)
SPREAD_SEEDS ?= 24

seed-spread: setup
	SPICE_USERINIT_DIR=$(SIGNOFF_OUT)/spice PYTHONPATH=python $(PYTHON) -m bealoop.model seeds \
		--params $(MODEL_TT_PARAMS) --header $(SIGNOFF_OUT)/spec/model/tt/header.spice \
		--netlist $(SIGNOFF_OUT)/spec/model/tt/cells.spice --seeds $(SPREAD_SEEDS) --dir build/model/spread
	PYTHONPATH=python $(PYTHON) -m bealoop.datasheet --seeds build/model/spread/seeds.md --out doc/datasheet

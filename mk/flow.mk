# sequencer through the OpenROAD flow on sky130hd
.PHONY: flow

flow:
	PYTHONPATH=python $(PYTHON) -m bealoop.flow build/flow

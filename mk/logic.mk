# sequencer RTL in Icarus and Verilator
.PHONY: logic

logic:
	PYTHONPATH=python $(PYTHON) -m bealoop.logic build/logic

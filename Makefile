PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
PYTHON ?= python3
PYTHON_EXE ?= python3

SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_HD_LIB := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SC_HD_SPICE := $(SC_HD)/spice/sky130_fd_sc_hd.spice

.PHONY: all setup test wake wake-numerics wake-slice trim pd clean sequencer layout extracted plots

all: sequencer layout extracted

# Python packages of the measurements and tests
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt
	touch $@

# measurement tests and the sequencer's RTL bench
test: setup all
	$(PYTHON) -m pytest -q tests
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/wake_sequencer_tb rtl/wake_sequencer.sv tests/logic/wake_sequencer_tb.sv
	vvp -n build/logic/wake_sequencer_tb

# whole-circuit conversion at the typical corner: VALID from the latest release, then 128 codes
# at +0.37 of full scale from the earliest release
WAKE_ONE := --at vin_fs=0.37 --at pd_phase_ns=-1

wake: setup all
	signoff sim signoff/bealoop.toml wake --corner tt $(WAKE_ONE) --out build/wake

# m* at the deck's error control against ten times tighter, at tt and ff_hot
wake-numerics: setup all
	signoff sim benches/numerics/numerics.toml wake --corner tt,ff_hot $(WAKE_ONE) -j 2 --out build/numerics/normal
	BEALOOP_WAKE_RELTOL=2e-5 signoff sim benches/numerics/numerics.toml wake --corner tt,ff_hot $(WAKE_ONE) -j 2 --out build/numerics/tight
	PYTHONPATH=python $(PYTHON) -m bealoop.numerics build/numerics/normal build/numerics/tight | tee build/numerics/table.md

# time points, iterations and ngspice's times of a 2 us slice after VALID, at tt and ff_hot
wake-slice: setup all
	signoff sim benches/numerics/numerics.toml wake_slice --corner tt,ff_hot -j 2 --out build/wake_slice

trim: setup all
	signoff sim signoff/bealoop.toml trim --corner tt --samples 0

pd: setup all
	signoff sim signoff/bealoop.toml pd --corner ff_hot --samples 0

# block benches and trim at the crossings of supply, temperature and passives, one bench at a
# time with its corners two at a time
CROSSINGS_CONFIG := benches/crossings/crossings.toml
CROSSINGS_CORNERS := ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high
CROSSINGS_BENCHES := ota_loop gain_loop ota_settle pd gain_startup switches headroom_ota headroom_gain \
	comparator_threshold ota_offset
CROSSINGS_OUT ?= build/crossings
CROSSINGS_JOBS ?= 2

.PHONY: crossings

# A bench that stops with an error leaves its figures missing, and the table shows them as
# failures, so the loop goes on to the next bench. Trim runs without its mismatch samples.
crossings: setup all
	mkdir -p $(CROSSINGS_OUT)
	for bench in $(CROSSINGS_BENCHES); do \
		signoff sim $(CROSSINGS_CONFIG) $$bench --corner $(CROSSINGS_CORNERS) -j $(CROSSINGS_JOBS) \
			--out $(CROSSINGS_OUT)/$$bench 2>&1 | tee $(CROSSINGS_OUT)/$$bench.log; \
	done
	signoff sim $(CROSSINGS_CONFIG) trim --corner $(CROSSINGS_CORNERS) --samples 0 -j $(CROSSINGS_JOBS) \
		--out $(CROSSINGS_OUT)/trim 2>&1 | tee $(CROSSINGS_OUT)/trim.log
	PYTHONPATH=python $(PYTHON) -m bealoop.crossings $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) \
		--corners $(CROSSINGS_CORNERS) --benches $(CROSSINGS_BENCHES) trim --without-samples trim \
		--output $(CROSSINGS_OUT)/table.rst

clean:
	rm -rf build


# wake-up sequencer, RTL to kit cells to SPICE
SEQUENCER_NETLIST := build/sequencer/wake_sequencer.v
SEQUENCER_DONT_USE := -dont_use 'sky130_fd_sc_hd__lpflow_*' -dont_use 'sky130_fd_sc_hd__probe*'

sequencer: spice/wake_sequencer.spice

$(SEQUENCER_NETLIST): rtl/wake_sequencer.sv
	mkdir -p $(@D)
	$(YOSYS) -q -l build/sequencer/yosys.log -p "\
		read_liberty -lib $(SC_HD_LIB); \
		read_slang rtl/wake_sequencer.sv; \
		synth -top wake_sequencer -flatten; \
		dfflibmap $(SEQUENCER_DONT_USE) -liberty $(SC_HD_LIB); \
		opt; \
		abc $(SEQUENCER_DONT_USE) -liberty $(SC_HD_LIB); \
		hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		opt_clean; \
		insbuf -buf sky130_fd_sc_hd__buf_4 A X w:rst w:valid; \
		opt_clean; \
		check -assert; \
		stat -liberty $(SC_HD_LIB); \
		write_verilog -noattr $@"

spice/wake_sequencer.spice: $(SEQUENCER_NETLIST) scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< --top wake_sequencer --cells $(SC_HD_SPICE) \
		--ports VDD,VSS,CLK,PD,RST,VALID --clock-buffer CLK:sky130_fd_sc_hd__clkbuf_4 \
		--source rtl/wake_sequencer.sv -o $@


# drawn core, one Magic Tcl script a block, written to build/layout/CELL.gds
MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/$< </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

build/layout/passive_integrator.gds: build/layout/trim_array.gds

# The drawn blocks as the whole-circuit benches simulate them: the netlist that `signoff extract`
# writes from each layout (capacitance only), with the parallel fingers of each device combined
# into one instance, which ngspice evaluates once. signoff/bealoop.toml names these files, and
# signoff matches them to the schematics.
EXTRACTED := ota gain_stage passive_integrator

extracted: $(EXTRACTED:%=build/extracted/%_fingers.spice)

.PRECIOUS: build/extracted/%.spice

build/extracted/%.spice: build/layout/%.gds signoff/%.toml
	signoff extract signoff/$*.toml $* >build/layout/$*.extract.log 2>&1 || { tail -20 build/layout/$*.extract.log; exit 1; }
	test -s $@

build/extracted/%_fingers.spice: build/extracted/%.spice scripts/combine_fingers.py
	$(PYTHON) scripts/combine_fingers.py $< -o $@

# layout pictures for the datasheet
plots: $(LAYOUTS:%=doc/layout/%.png)

doc/layout/%.png: build/layout/%.gds scripts/layout_png.py
	mkdir -p $(@D)
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# model, logic bench and flow of the sequencer
include $(wildcard mk/*.mk)

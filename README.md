# Bealoop

Bealoop is a second-order hybrid active-passive delta-sigma modulator hard macro on SKY130 for
automotive current-sense and sensor converters. It samples at 5.12 MHz with an oversampling ratio of
32 (an 80 kHz band) and targets 70 dB SNDR for a -6 dBFS tone from -40 to 125 C on 1.62 to 1.98 V.
One folded-cascode OTA builds the first integrator. The second integrator is passive, and its leak is
cancelled by feeding the output of the gain stage G back through a trimmed capacitor Cf (NTF zero
compensation, after the paper "Hybrid Loopfilter Sigma-Delta Modulator With NTF Zero Compensation",
Section III). A power-down pin stops the macro, and it wakes in under 2 us.

```
            p1: sample VIN on 7 x 400 fF        p1: Cs2 samples y1, Cf samples G y2
            p2: DAC to VREFP/VREFN by D         p2: Cs2, Cf and DAC-B share with C2
 VINP ──┐      ┌──────────────────┐  y1   ┌─────────────────────────┐  y2  ┌──────┐
 VINN ──┴──►   │ active_integrator├──────►│   passive_integrator    ├─────►│ gain │──┐
               │  OTA, Ci, DAC    │       │ Cs2, C2, DAC-B, reset   │      │ G=9.3│  │
               └────────▲─────────┘       │ trim_array (Cf, TRIM2:0)│◄─────┴──────┘  │ G y2
                        │                 └────────────▲────────────┘                │
                        │ D6:0                         │ D6:0      ┌───────────┐     │
                        └──────────────────────────────┴───────────┤ quantizer │◄────┘
                                                                   │ 7 x comp. │◄── ladder taps
  CLK ──► clock_generator (p1, p2, p1e, p2e, STB)                  └─────┬─────┘
  PD  ──► wake_sequencer (RST, VALID), bias (IREF), ladder                └──► D6:0, VALID
```

## Results

The OTA, G and the passive integrator with its trim array are drawn (Magic Tcl scripts in
`layout/`) and every row that contains them is simulated on their extracted layouts, with
capacitance-only extraction: the netlist that `signoff extract` writes, with the parallel fingers of
each device combined into one instance (`make extracted`, `scripts/combine_fingers.py`), which
signoff matches to the schematic before it simulates. The other blocks are schematics with estimated wire loads. The
transistor figures come from ngspice 45 with the kit's models. The SNDR comes from the
real-number SystemVerilog model in `model/`, whose parameters the model bench takes from
transistor benches of the blocks at the same corner. The rows still open are listed in
`signoff/pending`, and the macro's datasheet is `doc/datasheet.rst`.

"Extracted core" below means the OTA, G and the passive integrator from their extracted layouts and
every other block from its schematic. signoff's own table calls every figure "on the schematic";
the runs' netlists hold the extracted subcircuits. The figures below come from
`signoff run signoff/bealoop.toml` and `signoff run signoff/crossings.toml` in the CI run of
`.ci/run` on a clean clone of the commit that mended G, re-centred the trim and gave the benches
their real loads. "Worst" is the worst corner or sample of the row.

| Row | Worst | Limit | Where | Bench | Source |
|---|---|---|---|---|---|
| Model SNDR, -6 dBFS, 80 kHz | 72.7 dB (72.7 to 73.3) | at least 70 dB | ff_hot | model | model, parameters from the extracted core |
| Model SNDR at tt (stretch) | 72.8 dB | at least 74 dB, unmet | tt | model | model, parameters from the extracted core |
| Model against transistors, mean of 128 codes | 0.446 % (m* 0.009 %) | at most 0.5 % | ss_hot | wake, whole circuit and model | extracted core and model |
| PD release to VALID | 1.562 us | at most 2 us | ss_cold | wake, whole circuit | extracted core |
| Mean of 128 codes at +0.37 FS, earliest release | 0.170 % | at most 1 % | ss_hot | wake, whole circuit | extracted core |
| Mean of 128 codes at -0.6 and +0.6 FS, earliest release | 0.045 % | at most 1 % | tt, -0.6 and +0.6 | wake, whole circuit | extracted core |
| Thermometer bubbles in the 128 codes | 0 | 0 | every run | wake, whole circuit | extracted core |
| Power while converting | 1.24 mW | at most 2.5 mW | tt | wake, whole circuit | extracted core |
| Supply current under PD, CLK running | 1.35 uA | at most 10 uA | ff_hot | pd, whole circuit | extracted core |
| Pole distance from z = 1, best of 8 codes | 0.0025 | at most 0.005 | ff_hot | trim | extracted integrator and G |
| Same, every mismatch sample | 0.0030 | at most 0.005 | tt, sample 7 of 8 | trim | extracted integrator and G |
| Best trim code | 3 to 4 (2 to 3 over 8 samples) | 1 to 6 | ss_cold | trim | extracted integrator and G |
| Pole distance at the design-centre code 3 | 0.0075 | reported | ss_cold | trim | extracted integrator and G |
| Pole with Cf fed from the ladder centre | 0.657 to 0.658 | 0.6 to 0.75 | every corner | trim | extracted integrator and G |
| OTA phase margin, worse phase | 81.4 deg | at least 55 deg | ff_hot | ota_loop | extracted OTA and passive integrator |
| OTA common-mode loop phase margin | 101.7 deg | at least 45 deg | tt | ota_loop | extracted OTA and passive integrator |
| OTA settling to 0.1 % (stretch) | 45.0 ns | at most 70 ns | ss_cold | ota_settle | extracted OTA |
| OTA offset, 3 sigma of 10 samples | 2.00 mV | at most 4 mV | ss_cold | ota_offset | extracted OTA |
| G gain | 9.20 (9.20 to 9.37) | 8.742 to 9.858 | ss_cold | gain_loop | extracted G |
| G common-mode loop phase margin, loop broken at the controlled loads | 71.2 deg | at least 45 deg | ff_hot | gain_loop | extracted G |
| G bias start-up after PD falls | 422 ns | at most 780 ns | ss_hot | gain_startup | extracted G |
| G gain at the four crossings | 9.09 (9.09 to 9.38) | 8.742 to 9.858 | ff_hot_low | gain_loop | extracted G |
| G common-mode loop phase margin at the crossings | 74.4 deg | at least 45 deg | ff_passives_high | gain_loop | extracted G |
| Pole distance from z = 1 at the crossings at the ends of the range | 0.0016 | at most 0.005 | ff_hot_low | trim | extracted integrator and G |
| Best trim code at those crossings | 5 and 2 | 1 to 6 | ff_hot_low, ff_passives_high | trim | extracted integrator and G |
| Comparator threshold error, 100 mV common-mode gap | 8.5 mV | at most 22.9 mV | ff_hot | comparator_threshold | schematic |
| Largest DAC unit error, mismatch seed 1 | 0.028 % | at most 0.1 % | tt | units | schematic |
| Bootstrap switch on-resistance at 0.9 / 1.3 V | 695 / 743 ohm | at most 2000 ohm | ss_cold | switches | schematic |
| Plain PMOS at 1.3 V / NMOS at 0.5 V | 2524 / 1051 ohm | at most 4000 ohm | ss_cold | switches | schematic |
| Saturation margin of the OTA / G | 126 / 377 mV | at least 50 mV | ss_cold | headroom_ota, headroom_gain | extracted OTA and G |
| Sequencer bench failures / unknown outputs | 0 / 0 | 0 | Icarus and Verilator | logic | RTL |
| Sequencer flow: violations, setup / hold slack | 0, 9.37 / 0.156 ns | 0, at least 0 | slow and fast Liberty, 5 % derate | flow | routed sequencer |

The agreement row is the difference of the two mean codes, which carries each run's window term
(the change of y1 over the window, finding 14 of the design review). The difference of the
trajectory-free means m* is printed beside it, for the four corner runs at +0.37 FS.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot
(1.98 V, 125 C), with slow resistors and capacitors at ss and fast ones at ff. The crossings of
supply, temperature and passives are recorded in `doc/crossings.rst`. `signoff/crossings.toml`
runs G's rows at all four crossings and the trim at the two whose best codes lie at the ends of
the range, in CI, and `make crossings` runs every block bench there. G's common-mode loop is read
with the loop broken on the extraction and cross-checked by double injection on the schematic in
`doc/gain_cmfb_loop.rst`, and G's gain under mismatch is analysed in `doc/gain_mismatch.rst`.

## Layout

| Block | Script | Picture |
|---|---|---|
| OTA | `layout/ota.tcl` | `doc/layout/ota.png` |
| G | `layout/gain_stage.tcl` | `doc/layout/gain_stage.png` |
| Passive integrator | `layout/passive_integrator.tcl` | `doc/layout/passive_integrator.png` |
| Trim array (a subcell of the passive integrator) | `layout/trim_array.tcl` | `doc/layout/trim_array.png` |

`make layout` builds the GDS files into `build/layout/` and `make plots` redraws the pictures.
Each drawn block has a configuration of its own (`signoff/ota.toml`, `signoff/gain_stage.toml`,
`signoff/passive_integrator.toml`, `signoff/trim_array.toml`) with DRC in Magic and KLayout, LVS in
netgen, the extraction and one row for the block alone.

## Getting started

The project needs ngspice 45, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog,
Verilator 5, the OpenROAD flow under `$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and
pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of `signoff run signoff/bealoop.toml` whose last line is `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make wake     # one whole-circuit conversion at tt: VALID, then the mean of 128 codes and power
make test     # measurement and model tests (pytest) and the sequencer's testbench (Icarus)
```

Both targets install the Python packages of `requirements.txt` and build the sequencer netlist
and the layouts first. `bash .ci/run` is the whole check: it builds from source, runs the tests and
`signoff run` on every configuration in `signoff/`, and prints the CPU minutes of each bench.
Longer records are make targets: `make wake-numerics` (m* against ten times tighter tolerance),
`make crossings` (block benches at the crossings), `make trim` (the trim search at tt),
`make trim-table` (the pole at all eight codes), `make model`, `make model-level` and
`make seed-spread` (the model at tt, against input level, and over 24 mismatch seeds of the block
benches), `make logic` and `make flow` (the sequencer's testbench and its OpenROAD flow), and
`make datasheet`, which redraws the datasheet's tables and plots from a sign-off run.

The wake deck simulates the whole macro for 26.65 us (about 1,400 transistors in about 1,180
instances, since the drawn blocks' parallel fingers are combined), then makes the short run on the same circuit, and
the wake command then simulates the blocks that set the model's DC figures and runs the model on
the same case. Its CPU time follows the host and how many runs share it. Clean-clone CI runs on
an eight-core host, the first three of the same circuit and figures:

| CI run | 128-code run, CPU-s | `.ci/run`, CPU-minutes (budget 150) | Wall time |
|---|---|---|---|
| earlier | 883 to 1110 | 148.3 | 1597 s |
| later, printing the CPU time after each stage | 1385 to 1612 | 212.7 | 2217 s |
| of the commit that named the model's full scales | 1007 to 1217 | 153.2 | 1566 s |
| last, with the mended G, the crossings and the benches' real loads | 899 to 1071 | 153.3 | 1644 s |

In the later run the six wake commands took 160.1 of the 212.7 CPU-minutes. One run alone on the
host of the later run (`make wake`, tt, nothing else running) took 1129 CPU-seconds for the same
304,691 Newton iterations that took 1594 inside CI, its short run 45 and the block benches 59.
In the last run the wake command's block benches took 98 to 131 CPU-seconds a corner, since the
first integrator's bench now carries the extracted passive integrator on y1. Every 128-code figure
is above the 10 CPU-minutes a run should take, and the budget of `.ci/run` was held in one run of
four; both are open in `signoff/pending`. The settings tried, the combined fingers and the CPU time
of each bench are in `doc/failures/wake-error-control.rst`, and where a run's time goes (time
points, Newton iterations, device evaluations against the sparse solver, the sequencer's share) in
`doc/failures/wake-run-time.rst`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP, VINN | input | differential input, common mode 0.9 V, full scale 0.8 V peak differential |
| VREFP, VREFN, VCM | input | 1.3 V, 0.5 V and 0.9 V |
| IREF | input | 10 uA into the macro; held at VSS while PD is high, so a source left on keeps sinking its current here; it is not part of the power-down supply current |
| CLK | input | 5.12 MHz, 50 % duty |
| PD | input | high for power-down |
| TRIM2, TRIM1, TRIM0 | input | compensation trim code, best at code 3 at tt (extracted) |
| D6 to D0 | output | thermometer code, D0 for the lowest threshold, valid from one strobe to the next |
| VALID | output | high once the third code after the reset release is latched |

The output code of a cycle is v = (2 m - 7) / 7 of full scale, where m is the number of ones in D.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `wake_sequencer.spice` is generated by `make sequencer` |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, one per measurement |
| `python/bealoop/` | measurements that a deck can't make (wake window, trim search), the model's block benches and runner, the SNDR analysis, the logic and flow benches, the datasheet tables |
| `model/` | the real-number SystemVerilog model of the loop, one module a block, and its testbench |
| `flow/` | the sequencer's OpenROAD flow configuration and constraints |
| `mk/` | make targets of the model, the logic, the flow and the datasheet |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | pytest tests of the measurements, the sequencer's testbench, planted faults |
| `doc/` | datasheet, design review table, crossings and design-failure notes |

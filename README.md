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
capacitance-only extraction. The other blocks are schematics with estimated wire loads. All
figures come from ngspice 45 with the kit's models; the SystemVerilog model does not exist yet.
The rows still open are listed in `signoff/pending`.

Unless a line says otherwise, the figures below come from `signoff run signoff/bealoop.toml` in
the CI run of `.ci/run` on a clean clone. "Worst" is the worst corner or sample of the row.

| Row | Worst | Limit | Where | Bench | Source |
|---|---|---|---|---|---|
CI_TABLE

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot
(1.98 V, 125 C), with slow resistors and capacitors at ss and fast ones at ff. The crossings of
supply, temperature and passives are recorded in `doc/crossings.rst`, and G's gain and the trim
range miss there at ff, 1.62 V, 125 C.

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
Python 3 with numpy and pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. Only a run of `signoff run signoff/bealoop.toml` whose last line is `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make wake     # one whole-circuit conversion at tt: VALID, then the mean of 128 codes and power
make test     # measurement tests (pytest) and the sequencer's RTL testbench (Icarus)
```

Both targets install the Python packages of `requirements.txt` and build the sequencer netlist
and the layouts first. `bash .ci/run` is the whole check: it builds from source, runs the tests and
`signoff run` on every configuration in `signoff/`, and prints the CPU minutes of each bench.
Longer records are make targets: `make wake-numerics` (m* against ten times tighter tolerance),
`make crossings` (block benches at the crossings) and `make trim` (the trim search at tt).

The wake deck simulates the whole macro for 26.95 us (about 1,300 transistors, with the drawn
blocks' fingers as separate devices). CPU_TEXT

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP, VINN | input | differential input, common mode 0.9 V, full scale 0.8 V peak differential |
| VREFP, VREFN, VCM | input | 1.3 V, 0.5 V and 0.9 V |
| IREF | input | 10 uA into the macro |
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
| `python/bealoop/` | measurements that a deck can't make (wake window, trim search) |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | pytest tests of the measurements, the sequencer's testbench, planted faults |
| `doc/` | design review table and design-failure notes |

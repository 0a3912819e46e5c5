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

Every figure below is from the schematic (transistors with junction areas and estimated wire loads)
in ngspice 45 with the kit's models. Nothing is drawn or extracted yet, and the SystemVerilog model does
not exist yet. The rows still open are listed in `signoff/pending`.

All figures come from one `signoff run signoff/bealoop.toml` in CI (the whole check of `.ci/run`),
and all are schematic figures. "Worst" is the worst corner or sample of the row.

| Row | Worst | Limit | Where | Bench |
|---|---|---|---|---|
| PD release to VALID | 1.562 us | at most 2 us | ss_cold | wake, whole circuit |
| Mean of 128 codes at +0.37 FS | 1.51 % (0.17 to 1.51) | at most 1 % | tt (open) | wake, whole circuit |
| Mean of 128 codes at -0.6 and +0.6 FS, earliest release | 0.18 % | at most 1 % | tt, +0.6 | wake, whole circuit |
| Mean of 128 codes at +0.37 FS, earliest release | 0.84 % | at most 1 % | ss_cold | wake, whole circuit |
| Power while converting | 1.25 mW | at most 2.5 mW | tt | wake, whole circuit |
| Supply current under PD, CLK running | 2.53 uA | at most 10 uA | ff_hot | pd, whole circuit |
| Pole distance from z = 1, best of 8 codes | 0.0020 | at most 0.005 | ss_cold | trim |
| Same, every mismatch sample | 0.0025 | at most 0.005 | tt, sample 7 of 8 | trim |
| Pole distance at the design-centre code (code 4) | 0.0144 | reported | ss_hot | trim |
| Pole with Cf fed from the ladder centre | 0.682 to 0.690 | 0.6 to 0.75 | every corner | trim |
| OTA phase margin, worse phase | 69.9 deg | at least 55 deg | ff_hot | ota_loop |
| OTA common-mode loop phase margin | 85.7 deg | at least 45 deg | ss_hot | ota_loop |
| OTA settling to 0.1 % (stretch) | 44.0 ns | at most 70 ns | ss_cold | ota_settle |
| OTA offset, 3 sigma of 10 samples | 3.06 mV | at most 4 mV | ss_cold | ota_offset |
| G gain | 8.80 (8.80 to 9.42) | 8.742 to 9.858 | ss_hot | gain_loop |
| G common-mode loop phase margin | 53.5 deg | at least 45 deg | ff_hot | gain_loop |
| Comparator threshold error, 100 mV common-mode gap | 7.2 mV | at most 22.9 mV | ff_hot | comparator_threshold |
| Bootstrap switch on-resistance at 0.9 / 1.3 V | 688 / 737 ohm | at most 2000 ohm | ss_cold | switches |
| Plain PMOS at 1.3 V / NMOS at 0.5 V | 2524 / 1051 ohm | at most 4000 ohm | ss_cold | switches |
| Saturation margin of the OTA / G | 115 / 367 mV | at least 50 mV | ss_cold | headroom_ota, headroom_gain |
| Model SNDR, model agreement | not measured | at least 70 dB, at most 0.5 % | | the model is not built yet |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot
(1.98 V, 125 C), with slow resistors and capacitors at ss and fast ones at ff.

## Getting started

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog, Python 3 with numpy, scipy and
pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of
`signoff run signoff/bealoop.toml` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

```
make wake     # whole-circuit conversion at tt: PD release, VALID, mean of 128 codes, power
make test     # measurement tests (pytest) and the sequencer's RTL testbench (Icarus)
```

Both targets install the Python packages of `requirements.txt` and build the sequencer netlist first.
`bash .ci/run` is the whole check: it builds from source, runs the tests and `signoff run` on every
configuration in `signoff/`.

The wake deck simulates the whole macro for 26.95 us from PD release (about 1,400 transistors).
In the CI run above its transient analysis took 987 to 1286 s per run (16.5 to 21.4 minutes), with
nine such runs sharing eight cores. That is more than the 15 CPU-minutes it should take, and it stays
on the pending list. The whole `.ci/run` took 2254 s in the working tree and 2407 s on a clean clone.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP, VINN | input | differential input, common mode 0.9 V, full scale 0.8 V peak differential |
| VREFP, VREFN, VCM | input | 1.3 V, 0.5 V and 0.9 V |
| IREF | input | 10 uA into the macro |
| CLK | input | 5.12 MHz, 50 % duty |
| PD | input | high for power-down |
| TRIM2, TRIM1, TRIM0 | input | compensation trim code, design centre between codes 3 and 4 |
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

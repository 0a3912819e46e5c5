Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had no part in it and were
asked to break it with concrete cases. This table keeps each finding, the fix as it is built here,
and the run that covers it. Rows named in the last column are rows of ``signoff/bealoop.toml``;
a row that is still open is listed in ``signoff/pending`` with its figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - At ss, 1.62 V and -40 C a transmission gate passes nothing between about 0.6 and 1.25 V,
       so input sampling, Cs2 on y1 and the CMFB switches would take about 1 us to settle.
     - breaks every row at ss_cold
     - Every switch passing 0.6 to 1.25 V is a ``bootstrap_switch`` with its own boost capacitor.
       Levels at 1.3 V (VREFP, summing nodes, y2) use wide PMOS, VREFN uses NMOS. The OTA's CMFB
       control node sits near 0.35 V at ss_cold and uses plain gates (see the OTA notes).
     - ``switches`` bench at ss_cold, rows ``switch_ron_bootstrap``, ``switch_ron_bootstrap_high``,
       ``switch_ron_pmos``, ``switch_ron_nmos``
   * - 2
     - A PMOS input pair at a 0.5 V common mode needs its source above the 1.62 V supply at -40 C.
     - breaks phase margin, SNDR and wake at ss_cold
     - NMOS input pairs in the OTA (summing nodes at VREFP, 1.3 V) and in G (y2 at 1.3 V).
     - ``headroom_ota`` and ``headroom_gain`` at ss_cold, rows ``ota_saturation_margin`` and
       ``gain_saturation_margin``
   * - 3
     - A plain pair on a fixed current moves G from 6.5 to 12.7 over corners, beyond the trim's reach.
     - breaks the pole row and SNDR at ff_hot
     - G is a degenerated NMOS pair with split tails, PMOS current-source loads and a res_high_po load
       between the outputs, biased by a constant-gm loop built on the same resistor, so G follows a
       resistor ratio.
     - ``gain_loop`` at every corner (row ``gain_stage_gain``, 9.3 within 6 %), and the trim rows
   * - 4
     - G's output common mode followed the absolute resistor value, so the comparator thresholds
       scaled by 1.3 to 1.6.
     - breaks the SNDR row
     - G's CMFB holds its output at the ladder centre tap, and each comparator pairs a signal input
       with its own reference tap.
     - ``comparator_threshold`` at ss_hot and ff_hot with a 100 mV common-mode gap, row
       ``comparator_threshold_error``
   * - 5
     - With the mean-code window starting at the first code after release, the ideal loop already
       errs by -0.62 % at +0.37 of full scale.
     - breaks the wake row
     - VALID rises with the third code after the release (the sequencer), and the window starts there.
     - ``wake`` at -0.6 and +0.6 at tt (row ``mean_code_error_typical``); the model's window in the
       same command starts at VALID as the transistors' does (row ``model_agreement``)
   * - 6
     - A reset switch across Ci drives the summing nodes to 0.9 V, where the NMOS pair starves.
     - breaks the wake row at ss_cold
     - Reset holds the summing nodes at VREFP and the OTA outputs at VCM (a bootstrap pair per
       output, one gated with p1 and one with p2, so each recharges in the other phase) and y2 at
       VREFP.
     - ``wake`` at ss_cold
   * - 7
     - Under PD the SC CMFB capacitors lose their charge, and the outputs can sit at a rail at release.
     - costs margin, breaks wake at ff_hot
     - RST holds the OTA's CMFB control node at its bias and precharges its capacitors.
     - ``wake`` at ff_hot
   * - 8
     - The settling budget was counted against the average release, not the earliest.
     - minor
     - Blocks must settle within the earliest release, 0.78 us after PD falls.
     - ``wake`` at tt with PD falling 1 ns before a CLK edge (row ``mean_code_error_typical``)
   * - 9
     - Seven 280 fF DAC units give 2.3e-9 V^2 of in-band error at the 99th percentile of seeds.
     - costs margin on 70 dB
     - Units of 400 fF (Cs = 2.8 pF per side). The model takes each unit's error from a
       fixed-seed mismatch bench. The stretch row is expected unmet near 72 dB.
     - ``model`` at every corner (rows ``sndr``, ``sndr_typical``, ``dac_unit_error``), and
       ``make seed-spread`` over 24 seeds of the transistor benches' draws, recorded in the
       datasheet
   * - 10
     - Eight whole-circuit runs of 27 us would not fit CI's half hour.
     - costs margin
     - One wake run per corner and two more at tt.
     - CI's own run time, printed by ``.ci/run``
   * - 11
     - The uncompensated pole is C2/(C2 + Cs2 + CB), about 0.70, not 0.82.
     - minor
     - Numbers corrected in the plan.
     - ``trim`` prints ``pole_uncompensated`` (Cf fed from the ladder centre instead of G), row
       ``pole_uncompensated``

Review after the first circuit
-------------------------------

The first whole circuit showed the mean code moving with ngspice's Newton tolerance, a run time
far above what CI can afford, a third of the transistors in boost circuits and capacitors that the
kit's Magic generator cannot draw. The plan was revised for these and read again by a reviewer who
had no part in it. Findings 12 to 16 carry the plan's own numbers, and R1 to R9 are the repairs
made for the same review. Rows named in the last column are rows of ``signoff/bealoop.toml`` or of
a block's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 12
     - A deselected trim unit floats and keeps part of its weight, so the pole steps were 0.0036 to
       0.0068 and ss_hot already needed code 7. Extraction removes the wire estimate on plate A.
     - breaks the pole row at ss_hot, extracted
     - Every trim unit is a 20 fF MIM cell standing over a shunt to VSS on its far plate (53 to
       59 fF), and the units of a bit share plate switches scaled with its weight. The far-plate
       tracks face only VSS. The base capacitor (28 fF) puts tt between codes 2 and 3. Extracted,
       the steps are 0.0058 to 0.0067 and the best codes 3 (tt), 4 (ss_cold), 6 (ss_hot), 3 (ff_hot)
       and 2 to 3 over 8 samples at tt. Best code 1 to 6 everywhere is a row.
     - ``trim`` at every corner and 8 samples on the extracted integrator, rows ``pole_trimmed``,
       ``pole_trimmed_mismatch``, ``trim_best_code``, ``trim_best_code_mismatch``
   * - 13
     - Plate A of Cf would run through undrawn top-level wiring, which is neither extracted nor
       estimated. Each femtofarad there moves the pole by 0.0015.
     - makes the extracted pole row wrong by up to 3 codes
     - trim_array is drawn as a subcell of the passive integrator and extracted with it. The main
       configuration lists passive_integrator and not trim_array, which keeps a configuration of its
       own (row ``trim_steps``).
     - ``pole_trimmed`` on the extracted passive integrator; ``signoff/trim_array.toml``
   * - 14
     - The loop is chaotic, so two sound runs can differ by up to 0.45 % of full scale in the raw
       mean, and a tolerance test on the mean gives wrong verdicts.
     - makes the numerical check and the budget wrong
     - The wake command reads y1 at its hold instant at both ends of the window and prints the
       window term and m* = mean + (y1 end - y1 start) / (a x 128) beside the mean code.
     - ``wake`` prints ``window_term_pct`` and ``m_star``, and beside ``agreement_pct`` the model's
       window term and the difference of m* (``agreement_m_star_pct``); ``make wake-numerics``
       compares m* with a run at ten times tighter tolerance
   * - 15
     - A short early-release run that stops after VALID cannot bound the 128-code mean.
     - makes the early-release coverage unverifiable
     - The wake command runs a short latest-release run (PD 1 ns after a CLK edge) that stops at
       VALID for ``valid_us``, then the 128-code run from the earliest release (PD 1 ns before an
       edge) at every corner. The row ``mean_code_error_early`` is removed, since the locked
       ``mean_code_error`` row now reads the earliest release.
     - ``wake`` at every corner, rows ``valid_time``, ``mean_code_error``,
       ``mean_code_error_typical``
   * - 16
     - The wake command with the model's block benches could not fit its budget, and the rows' run
       counts added up to 200 CPU-minutes.
     - CI would pass its time limit on two cores
     - The trim search brackets the best code in two or three codes. The tolerance check is a make
       target. The wake command simulates only the blocks that set a DC mean (OTA gain, the first
       integrator's charge at the input level and counts in use, the pole at the code in use, and
       G), and the model-moving fault is aimed at the one-corner row ``dac_unit_error``. The
       whole-circuit runs are still above their budget, as ``signoff/pending`` records.
     - CPU minutes printed by ``.ci/run``
   * - R1
     - The mean code moved with Newton's tolerance (-1.51 % at reltol 1e-3, +0.054 % at 1e-4).
     - breaks the mean-code row
     - The wake deck runs at reltol 2e-4 and chgtol 3e-14 with trapezoidal integration damped by
       xmu 0.4, and with device bypass. Against reltol 2e-5, m* moved by 0.016 % at tt and
       0.002 % at ff_hot (extracted core with its fingers combined, trim code 3). The settings tried are compared in the
       note on the whole-circuit run's error control.
     - ``make wake-numerics`` at tt and ff_hot, m* within 0.1 % of full scale
   * - R2
     - A 128-code run took 13.5 to 21 CPU-minutes against 10, and CI's simulations 163.5
       CPU-minutes against 150.
     - CI would pass its time limit on two cores
     - The trim search runs one compensated deck per code in two or three codes and the
       uncompensated deck once (82 to 154 CPU-seconds a corner became 68 to 99). The comparator
       threshold ramp is half as long. The wake deck bypasses devices that did not move, a third
       less CPU time, and makes its short run on the circuit of the 128-code run, which saves a
       netlist expansion of about 40 s. The runs at -0.6 and +0.6 FS make the 128-code run
       alone, since the short run and the model's agreement are rows at +0.37 FS only, and the deck
       stops 87 ns after the last window edge. The comparator threshold bench stops at the strobe
       where D5 flips, the DAC unit-error row reads a unit bench of its own (its planted fault
       reruns in seconds instead of the whole model), and the trim bench's mismatch samples leave
       out the uncompensated deck. A fourth attempt on the error control (looser truncation with
       time points forced at the clock edge) moved m* by 1.8 % at -0.6 FS. The benches now
       simulate the drawn blocks' extraction with each device's parallel fingers combined into one
       instance (``make extracted``), which signoff matches to the schematic: the OTA's 199
       transistors become 75 instances, and the three 128-code runs at tt took 1,186 to 1,209
       CPU-seconds instead of 1,333 to 1,412 with the same figures (the two netlists agree within
       0.01 mV at ten times tighter tolerance). The README gives the time of one run and
       of CI, and ``signoff/pending`` what is still over.
     - CPU minutes printed by ``.ci/run``
   * - R3
     - 46 boost circuits held 460 of 1,436 transistors.
     - costs run time
     - ``bootstrap_switch`` is only the boost circuit. Switches that share an input and a phase
       share one (the seven input units of a side, the trim units of a bit), 17 boost circuits in
       all. The bootstrap switch rows moved from 688 and 737 ohm to 693 and 740 ohm at ss_cold.
     - ``switches`` at ss_cold, ``trim_steps`` on the drawn trim array
   * - R4
     - The trim unit, C2 and Ci lay outside the 2 to 30 um that the kit's Magic generator draws.
     - blocks the layout
     - The trim unit is 2 um, C2 is four 21.53 um units a side and Ci six 27.74 um units a side.
       Wide devices have the finger counts of their layout.
     - DRC and LVS of the four drawn configurations
   * - R5
     - Trim range (finding 12).
     - as 12
     - as 12
     - as 12
   * - R6
     - Thermometer bubbles: 1 to 7 per 128 codes on the first circuit, 17 at ss_hot on the
       extracted core.
     - breaks the code, and the mean through the DAC
     - The strobe came 0.7 ns after p1 fell, while the p1 boost circuits were still pulling G's
       outputs and the ladder centre down at turn-off. It now has its own delay, 12 to 15 ns after
       p1 falls, and p2 follows it by about 3.5 ns.
     - rows ``thermometer_bubbles`` and ``thermometer_bubbles_typical`` on every 128-code run
   * - R7
     - Each row at its worst phase (finding 15).
     - as 15
     - as 15
     - as 15
   * - R8
     - The trim bench fed Cf through ideal switches and started y2 through another.
     - makes the pole figure partly ideal
     - The compensated and the uncompensated pole come from two circuits, and y2 starts from an
       initial condition of plus and minus 10 mV.
     - ``trim`` at every corner
   * - R9
     - ``make wake`` ran four whole conversions.
     - minor
     - ``make wake`` runs one, at +0.37 of full scale and the earliest release.
     - the Makefile

Further cases
-------------

A later reading of the plan against the specification, with nothing simulated, gave three more
cases. Each was checked with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 17
     - The OTA's offset adds one-to-one to the input, since the first integrator has no auto-zero.
       Full scale is 0.8 V, so the 1 % mean-code limit is 8 mV, and up to 0.33 % goes to the window
       error. An ordinary untrimmed folded cascode with 6 mV of offset would miss the limit, and the
       wake runs have no mismatch.
     - can break the mean-code row
     - The offset is budgeted at 4 mV (3 sigma) and measured on fixed-seed mismatch samples at every
       corner. The OTA's folding sources and sinks are sized for it.
     - ``ota_offset`` with 10 samples at every corner, row ``ota_offset``
   * - 18
     - The SNDR model leaves out sampling-switch distortion and reference settling, which could cost
       10 dB without moving any other row.
     - can break the SNDR row
     - Not built yet: the model does not exist. The model must take a fitted charge error from a
       transistor bench of the input switches, reference switches and first integrator, stepped in
       input level and DAC code at each corner.
     - listed in ``signoff/pending`` with the model
   * - 19
     - Only tt ran the earliest reset release. At a slow corner G and the ladder may still be settling
       at the earliest release, so the first codes are wrong and y1 starts the window far from its
       value, which moves the mean by 1.6 %.
     - can break the mean-code row
     - A wake run at +0.37 of full scale with PD falling 1 ns before a CLK edge at every other corner.
       The case did not show: the worst mean error of these runs was 0.84 % at ss_cold. Since
       finding 15 every 128-code run uses the earliest release, and the own row
       ``mean_code_error_early`` is part of the locked ``mean_code_error`` row.
     - ``wake`` at every corner, row ``mean_code_error``

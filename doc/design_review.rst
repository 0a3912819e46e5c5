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

Review of the signed-off macro
------------------------------

After the macro signed off, reviewers who had no part in the work read the circuit and its
benches, the drawn core and its extraction, and the model with its analysis and logic. Findings
M17 to M35 are theirs, M36 to M44 come from a reading of the plan of work that follows, and M45
from a reading of the datasheet. The letter keeps them apart from rows 17 to 19 above. "Open"
marks a fix that later work is to build, and each such row stays open until that work names its
run here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - M17
     - At ff, 1.62 V and 125 C, inside the specification's ranges, G's gain was 8.707 against at
       least 8.742, and the best trim code was 7 with the pole 0.0061 from z = 1.
     - breaks the gain and pole rows at an allowed condition
     - G was mended (notes "Gain stage gain over supply, temperature and passives", "Common-mode
       loop of the gain stage" and "Gain of G under mismatch"). Its constant-gm loop is cascoded so that
       it no longer follows VDD, runs a 16:1 ratio over eight resistor units, and drives a tail
       mirror of L = 2 um. The degeneration is 1.5 units against 18-unit load halves, and the
       fixed loads carry four fifths of the tail. On the extraction G is 9.086 to 9.377 over the
       four corners and the four crossings (+-1.6 % about 9.23, against 8.707 to 9.815 before),
       with a sigma of 0.74 % over the eight mismatch samples at tt (3.3 % in a first cut, 1.6 %
       before). The trim's base capacitor went from 28 to 33 fF (3.62 to 3.96 um), which puts the
       best codes at 3 to 4 at the corners, 2 to 5 at the crossings and 2 to 3 over the samples.
     - ``signoff/crossings.toml`` in CI: rows ``crossing_gain`` and
       ``crossing_gain_cmfb_phase_margin`` at the four crossings, ``crossing_pole_trimmed`` and
       ``crossing_trim_best_code`` at ff_hot_low and ff_passives_high; ``make crossings`` for every block bench there
   * - M18
     - In the input bootstrap circuit at ff_hot one device sees 2.01 V drain to source at
       turn-off and another 2.08 V source to drain at turn-on, past the 1.95 V of the kit's
       device details.
     - lifetime of an automotive part at 125 C
     - Open. Every terminal pair of the boost circuits and their switches is to be held within
       the supply, overload included.
     - open: a stress row over a transient with an overloading input at ff_hot (see M38)
   * - M19
     - p2 rises 3 to 3.5 ns after the strobe, and no row checks that all seven comparators have
       decided by then at the tap levels that each sees.
     - a late decision slews the OTA in p2
     - Open.
     - open: a decision-time row on all seven comparators at ss_cold and ss_hot
   * - M20
     - G's common-mode loop margin was read as H/(1 - H) from a probe at the reference input,
       which holds only where the reference and sense paths have equal gain at every frequency.
       It gave 49.9 degrees at ff_hot.
     - can hide a failing row
     - ``gain_loop`` breaks the loop at the controlled loads: sources cancel the ac current that PB
       sets in them (their gm and gate-to-drain transcapacitance, from two replicas at PB plus and
       minus 1 mV) and inject one set by a test source, on the extracted G. Double injection
       (Middlebrook) on the schematic agrees with the broken loop on the schematic within 0.2
       degrees. On the first circuit the probe read 7.7 to 18.3 degrees low (49.9 against 58.4 at
       ff_hot). The mended G has 71.2 to 87.8 degrees over the corners and crossings.
     - ``gain_loop`` at every corner (row ``gain_cmfb_phase_margin``) and at the crossings
       (``crossing_gain_cmfb_phase_margin``); the cross-check in the note "Common-mode loop of the gain stage"
   * - M21
     - The model's OTA noise is integrated from 1 MHz, so flicker is left out, the p2 noise load
       leaves out the DAC switches, and the second-stage and reference terms are absent. About
       1e-9 V^2 more would move tt from 73.3 to about 72.2 dB.
     - the binding SNDR row rests on a term not computed
     - Open. The OTA's noise is to be integrated over the band from 10 Hz with the DAC switches in
       its load, and every term of the architecture's noise budget printed at each corner.
     - open: ``model`` at every corner
   * - M22
     - The charge-error table has three levels, so an odd-order charge error becomes exactly
       linear. A cubic error of 1.5e-3 u^3 costs 6.5 dB in a plain loop and nothing in the model.
     - can pass a failing SNDR row
     - Open. At least five levels over the input range, or an odd polynomial, with that cubic as a
       known-answer test.
     - open: model tests; ``model`` at every corner
   * - M23
     - The model's tests pass with the charge-error, leak and DAC unit-error signs flipped and the
       comparator offsets dropped, and one test only asserts that y1 changed.
     - a model error goes unseen
     - Open. A known-answer test for each term.
     - open: model tests
   * - M24
     - The agreement row re-characterises the model at the run's own input with an ideal GBW and
       slew and no unit errors or offsets, so it never compares the SNDR model's parameter set
       with the transistors.
     - weakens the binding agreement row
     - Open. The same parameter set as the SNDR rows, judged at +0.37 of full scale at every
       corner and at -0.6 and +0.6 at tt.
     - open: ``wake`` at every corner
   * - M25
     - The passive integrator is one column of 197 x 2310 um with every net on a full-height
       spine. y2 carries about 0.55 pF of extra differential capacitance, one DAC-B unit is 10.5 %
       light, plate A carries 83.2 fF of wiring on P and 72.9 fF on N, and the capacitor arrays
       are not common-centroid. The model takes its DAC-B errors from isolated capacitors.
     - costs SNDR and pole margin that no row sees
     - Open. The redraw to the architecture's Floorplan section, with rows of our own on P and N
       symmetry and on the DAC-B unit weights, measured on the extraction.
     - open: the passive integrator's configuration; ``model``
   * - M26
     - The OTA is one column of 92 x 658 um with unequal gate and output loads on P and N, and
       G's split tails stand 28 um apart with lead capacitors that load OUTP and OUTN unequally.
     - costs offset and area
     - Open. The same floorplan, with the tails interdigitated and the leads mirrored.
     - open: the OTA's and G's configurations
   * - M27
     - The one planted layout fault is an open, which LVS catches. No fault reaches matching or
       plate A.
     - a matching slip passes every check
     - Open. A second layout fault that DRC and LVS cannot see.
     - open: faults of the passive integrator's configuration
   * - M28
     - The SNDR analysis takes its record length as optional, so a record with one sample dropped
       gives 44.85 dB and one whose last 100 codes are stuck gives 75.21 dB.
     - a broken bitstream passes
     - Open. The expected length required and a stuck record refused.
     - open: SNDR analysis tests
   * - M29
     - The flow's slew, capacitance and fanout violations go only to its log, infinite slack would
       pass, and the slow corner is -40 C only.
     - a timing failure passes
     - Open. Every violation class counted, infinite slack refused, the hot slow corner timed.
     - open: ``flow``
   * - M30
     - TRIM is static, and the best code moves by about two codes from -40 to 125 C at one process
       corner, while the locked row takes the best of eight codes at each corner.
     - the datasheet would mislead an integrator
     - Open. The pole against temperature at the code chosen at 27 C, the model's SNDR with it,
       and how to choose a code, in the datasheet.
     - open: trim table and datasheet
   * - M31
     - A low-power mode that halves every bias would move G by 6 to 14 %, three to six trim steps.
     - breaks the LP pole row
     - Open. G keeps its full current in LP.
     - open: LP rows
   * - M32
     - Eight cycles at 2.56 MHz take 3.13 us, and LP toggled while converting would leave VALID
       high over codes of the other mode.
     - breaks the wake row in LP
     - Open. LP and TRIM read only under PD, an LP edge drops VALID and reruns the reset, and LP
       has its own wake row.
     - open: LP wake row and the sequencer bench
   * - M33
     - The CPU table booked a 128-code run at 10 CPU-minutes where it takes about 15, so wake alone
       is about 90 of the 150, before any new run.
     - CI would pass its limit on two cores
     - The runs are budgeted at their measured cost. The clean-clone run of ``.ci/run`` after this
       work printed 153.3 CPU-minutes in 1,644 s, the six 128-code runs taking 899 to 1,071
       CPU-seconds each. The runs added here cost about 2.0 CPU-minutes (``signoff/crossings.toml``),
       1.8 (``ota_loop`` with its real loads, L1), 8.7 (the model's integrator bench with the
       passive integrator on y1, L2) and 3.7 (the same bench in the four wake commands), about 16
       in all, which the 128-code runs' spread from host to host hides. Where a whole-circuit run
       spends its time was measured before choosing a lever (note "Time points and device
       evaluations of the whole-circuit run"), and neither lever tried lowered the iterations.
     - CPU-minutes printed by ``.ci/run``; ``ci_cpu_time`` in ``signoff/pending``
   * - M34
     - Redrawing plate A short would move the pole by about 0.095, against a seven-step span of
       0.049, and losing 0.55 pF on y2 would raise alpha by about 11 %.
     - breaks the pole row after the redraw
     - Open. Plate A's absolute capacitance budgeted before the redraw, the base capacitor and C2
       resized from the redrawn extraction first.
     - open: ``trim`` at four corners, eight samples and the crossings on the redrawn extraction
   * - M35
     - Row-moving nets cross drawn blocks, and a flow router cannot route shielded twins matched to
       2 fF.
     - makes the assembled macro's rows wrong
     - Open. A top cell drawn by a Magic script that abuts the blocks in signal order.
     - open: whole-circuit rows on the extracted macro
   * - M36
     - The six 128-code runs carry locked rows and cost most of CI's CPU, and the plan of work adds
       more runs. A locked run cannot move to a make target.
     - would tempt dropping a locked run or loosening error control
     - Every locked run stays in CI at every corner that the lock names, the error control stays at
       reltol 2e-4, chgtol 3e-14 and the default trtol, which the note "Error control of the
       whole-circuit run" shows safe, and no own row moved to a make target here. M33 gives the
       CPU that each new run adds, and ``ci_cpu_time`` stays open with the figures.
     - CPU-minutes printed by ``.ci/run``; this table
   * - M37
     - G's common-mode loop lies wholly inside the extracted G, so double injection cannot run on
       the extraction.
     - the row would move to a schematic copy
     - As M20: the loop is broken on the extraction by cancelling and replacing the current that
       the common-mode control sets in G's loads, and double injection runs once on the schematic.
     - ``gain_loop`` at every corner
   * - M38
     - Every boosted NMOS has its bulk at VSS and its gate at the input plus VDD, so gate to bulk
       reaches 2.6 to 3.2 V by construction, and a row on any terminal pair would fail on every
       boost circuit.
     - the row would be narrowed quietly
     - Open. The stress row is to read abs(VGS), abs(VGD) and abs(VDS) against VDD and print VBS
       against the kit's +0.3 to -1.95 V.
     - open: ``device_stress`` at ff_hot
   * - M39
     - The unit bench reads the input units' sizes from the schematic and the thresholds come from
       stand-alone comparators, so drawing the active integrator and the quantizer would change
       nothing that the model sees.
     - the SNDR row's parameters would not come from the extracted blocks
     - Open. A charge bench on the extracted active integrator for each unit's weight, the
       thresholds from the extracted quantizer, and a row on the unit weights.
     - open: ``input_unit_weight``; ``model``
   * - M40
     - The 74 dB stretch needs every term other than quantisation under 0.7e-9 V^2, and the
       budget's estimates of the terms outside the first integrator fill that alone. The model's
       kT/C uses a fixed 2.8 pF.
     - effort and area spent on a row the estimates already rule out
     - Open. Those two terms measured first, the first integrator sized for the best SNDR within
       2.0 mW and the floorplan's areas, kT/C from the schematic's capacitors.
     - open: noise table at every corner; ``model``
   * - M41
     - Centring the redrawn trim at tt code 2 to 3 would put ss_cold_high, two codes below tt, at
       code 0.
     - no spare code at a crossing
     - The range is centred on the crossings as well as the corners: with the mended G (M17) the
       continuous crossing codes lay between 3.1 and 6.4, and a base capacitor of 33 fF instead of
       28 fF moved them down by about 1.2 codes. The best codes are 3 to 4 at the corners, 2 to 5 at
       the crossings and 2 to 3 over the eight samples at tt (note "Trim range at the crossings").
       The redraw will move the centre again (M34).
     - ``trim`` at four corners and eight samples; ``crossing_trim_best_code`` at ff_hot_low and ff_passives_high;
       ``make crossings``
   * - M42
     - The planted faults that patch the active integrator's and the ladder's schematics would
       stop reaching the simulated netlist once those blocks are drawn.
     - two faults would pass unseen
     - Open. Re-aimed at the layout scripts when those blocks are drawn.
     - open: the faults of the main configuration
   * - M43
     - The ladder is instanced in the top subcircuit, not in the quantizer, so a quantizer drawn
       with its ladder would not match its schematic.
     - LVS fails
     - Open. The quantizer's subcircuit takes the ladder in first.
     - open: the quantizer's configuration
   * - M44
     - The agreement levels -0.6 and +0.6 are the charge table's own levels, where the model is
       fitted.
     - the agreement there is close by construction
     - Open. The same parameter set judged at +0.37 at every corner, with each level marked as a
       table level or not.
     - open: ``wake`` at every corner
   * - M45
     - The datasheet did not say that PD grounds IREF, that only PD clears the sequencer, or that
       the power-down current omits the cells' junction leakage.
     - misleads a user
     - Stated in the pin tables and power-down section.
     - documents only

The same review found three benches that loaded a block with something simpler than the circuit
does. L1 to L3 give each figure before and after, with nothing else changed between the two runs
(extracted OTA, G and passive integrator, the other blocks from their schematics; the circuit of
G and the trim before their own fixes above). The note "Baselines of the benches whose loads
changed" records how the baselines were taken.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - ``ota_loop`` returned Cs to an ideal VREFP in p2, without the DAC switches' resistance and
       the bottom plates' junctions, and loaded y1 with an ideal Cs2 in p1.
     - the locked phase margins read a simpler load
     - Each phase's copy carries the first integrator's own switches with their boost circuits,
       the DAC at code 4 (four units to VREFP and three to VREFN, each through 50 ohm) and the
       extracted passive integrator on y1, with a test that the copy equals the active integrator
       without its OTA. Phase margin, worse phase, before and after: tt 69.9 and 82.2, ss_cold 70.5
       and 82.0, ss_hot 71.1 and 82.2, ff_hot 69.9 and 81.4 deg. Common-mode margin: 93.4 and
       101.7, 91.7 and 102.6, 89.2 and 102.2, 96.2 and 102.6 deg. The p1 margin rises with the real
       Cs2 path (70.5 deg with an ideal 1 pF). CPU time at one corner: 2 to 3 s before, 17 to
       36 s after. The OTA's common-mode loop is still broken at the BSIM gm of its folding-source
       replica, which on G read the loop gain 4.7 dB high at low frequency (note "Gain stage
       common-mode loop broken at the BSIM gm"). Near the crossover that residual is under 1 % of
       the loop, and its effect on the OTA's margin has not been measured.
     - ``ota_loop`` at every corner, rows ``ota_phase_margin`` and ``ota_cmfb_phase_margin``
   * - L2
     - The model's integrator bench loaded y1 with a fixed 1.1 pF instead of Cs2's switched charge
       and the boost capacitors' plates.
     - the model's a and charge table rest on an ideal load
     - The extracted passive integrator hangs on y1, clocked as in the circuit at trim code 3,
       with G and the ladder on its other side and the top level's wire estimates. a before and
       after: tt 0.29977 and 0.29963, ss_cold 0.30167 and 0.30156, ss_hot 0.30164 and 0.30152,
       ff_hot 0.29764 and 0.29751. Largest charge error: 0.018 and 0.154, 0.221 and 0.180, 0.130
       and 0.211, 0.082 and 0.179 (1e-3 of full scale). Model SNDR with this and L3: 73.26 and
       73.10, 73.30 and 73.84, 71.92 and 72.12, 72.73 and 72.24 dB. The bench takes 45 to 57
       CPU-seconds a corner before and 178 to 188 after.
     - ``model`` at every corner; the wake command's DC figures
   * - L3
     - The trim bench left out the wire loads on GOP, GON and T3.
     - the pole row reads a lighter load than the top level's
     - 40 fF on GOP and GON and 30 fF on T3, the top level's wire estimates. The pole falls by
       about 0.0013 at every corner (best code 3, 4, 6 and 3 unchanged, pole error 0.00215 and
       0.00085 at tt, 0.00090 and 0.00011 at ss_cold, 0.00281 and 0.00143 at ss_hot, 0.00140 and
       0.00042 at ff_hot, on the circuit of G and the trim before M17's fix).
     - ``trim`` at every corner, eight samples and the crossings

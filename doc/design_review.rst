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
     - ``wake`` at -0.6 and +0.6 at tt (row ``mean_code_error_typical``); the agreement row when
       the model exists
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
     - Units of 400 fF (Cs = 2.8 pF per side). The stretch row is expected unmet near 72 dB.
     - model SNDR at every corner and a make target over many seeds, once the model exists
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

Second review
-------------

A second reading of the plan against the specification, with nothing simulated, gave three more
cases. Each was checked with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 12
     - The OTA's offset adds one-to-one to the input, since the first integrator has no auto-zero.
       Full scale is 0.8 V, so the 1 % mean-code limit is 8 mV, and up to 0.33 % goes to the window
       error. An ordinary untrimmed folded cascode with 6 mV of offset would miss the limit, and the
       wake runs have no mismatch.
     - can break the mean-code row
     - The offset is budgeted at 4 mV (3 sigma) and measured on fixed-seed mismatch samples at every
       corner. The OTA's folding sources and sinks are sized for it.
     - ``ota_offset`` with 10 samples at every corner, row ``ota_offset``
   * - 13
     - The SNDR model leaves out sampling-switch distortion and reference settling, which could cost
       10 dB without moving any other row.
     - can break the SNDR row
     - Not built yet: the model does not exist. The model must take a fitted charge error from a
       transistor bench of the input switches, reference switches and first integrator, stepped in
       input level and DAC code at each corner.
     - listed in ``signoff/pending`` with the model
   * - 14
     - Only tt ran the earliest reset release. At a slow corner G and the ladder may still be settling
       at the earliest release, so the first codes are wrong and y1 starts the window far from its
       value, which moves the mean by 1.6 %.
     - can break the mean-code row
     - A wake run at +0.37 of full scale with PD falling 1 ns before a CLK edge at every other corner.
       The case did not show: the worst mean error of these runs was 0.84 % at ss_cold.
     - ``wake`` at ss_cold, ss_hot and ff_hot, row ``mean_code_error_early``

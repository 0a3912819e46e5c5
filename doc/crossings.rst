Crossings of supply, temperature and passives
=============================================

The four locked corners pair the low supply with slow transistors and the high supply with fast
ones, and tie the resistors and capacitors to the transistors (high at ss, low at ff). The
specification's ranges of 1.62 to 1.98 V and -40 to 125 C also allow the crossings, so we run the
block benches at four more corners. They are defined in ``benches/crossings/crossings.toml``, which
includes ``signoff/bealoop.toml`` and adds only these corners. They are a make target and not part of CI.

================  =======  ======  ===========  ==========================
Corner            Process  Supply  Temperature  Resistors and capacitors
================  =======  ======  ===========  ==========================
ss_cold_high      ss       1.98 V  -40 C        high
ff_hot_low        ff       1.62 V  125 C        low
ss_passives_low   ss       1.62 V  -40 C        low
ff_passives_high  ff       1.98 V  125 C        high
================  =======  ======  ===========  ==========================

Running them
------------

``make crossings`` runs every deck bench of the main configuration and the trim bench, one bench at
a time, each as::

    signoff sim benches/crossings/crossings.toml BENCH \
        --corner ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high -j 2 --out build/crossings/BENCH

Trim runs with ``--samples 0``. The whole target then calls::

    PYTHONPATH=python python3 -m bealoop.crossings benches/crossings/crossings.toml build/crossings \
        --corners ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high \
        --benches ota_loop gain_loop ota_settle pd gain_startup switches headroom_ota headroom_gain \
        comparator_threshold ota_offset trim --without-samples trim --output build/crossings/table.rst

which collates what signoff sim wrote for each bench and judges nothing itself. The values come
from the bench's ``spec/values.csv`` and each row's limit and status from its ``spec/table.md``.
The first names a row by its name and the second by its ``about`` text, and the rows of the
configuration pair the two. A corner's cell holds every value that signoff gave there, to four significant
digits, so the offset row shows the mean minus and plus 3 sigma. The result is signoff's own status
without the words "on the schematic", which signoff adds whenever a bench holds a block that has no
layout, as every bench here does. The target ends with an error when a row is missed or not
measured, when a corner has no value, or when a bench folder or either file is missing or cannot be
read. ``CROSSINGS_OUT`` moves the output folder. The table under Results was made by an earlier
version, which read the run logs and judged the figures itself, and so it says pass and fail where
signoff says met and missed.

Two parts are left out. The wake bench is not run, because its 128-code run takes 15 to 30
CPU-minutes a corner. The trim rows with 8 mismatch samples are listed as not run, because they
would add 32 trim searches of 2 to 6 CPU-minutes each. ota_offset does run its 10 mismatch samples
at every crossing, since each sample is one operating point and the 40 runs take under a minute.

The whole target took 2,541 CPU-seconds (42 CPU-minutes) and 22 minutes of wall time on two cores.
comparator_threshold (4.2 to 5.0 CPU-minutes a corner) and trim (3.5 to 5.7) take 87 % of it.

Limits
------

Each row's limit is applied at every crossing, also where the row itself names fewer corners: the
switch and headroom rows (ss_cold only), the comparator threshold (hot corners), the power-down
current (ff_hot) and the OTA settling, which is a stretch row at the slow corners. The offset row
is the mean plus or minus 3 sigma of its 10 samples, and the table shows both ends.

Netlists
--------

The OTA, G and the passive integrator (with its trim array) are simulated from their extracted
layouts wherever a bench contains them, and every other block from its schematic.

====================  ==============================================================
Bench                 Extracted blocks
====================  ==============================================================
ota_loop              OTA
ota_settle            OTA
headroom_ota          OTA
ota_offset            OTA
gain_loop             G
gain_startup          G
headroom_gain         G
trim                  G, passive integrator
pd                    OTA, G, passive integrator
switches              none, schematic only
comparator_threshold  none, schematic only
====================  ==============================================================

Results
-------

The table below was made before the strobe was delayed and before the trim array was re-centred,
so its trim rows describe the earlier array.

====================  ==============================  ======================  ============  ==========  ===============  ================  ========
Bench                 Figure                          Limit                   ss_cold_high  ff_hot_low  ss_passives_low  ff_passives_high  Result
====================  ==============================  ======================  ============  ==========  ===============  ================  ========
ota_loop              phase_margin_deg                at least 55 deg         70.85         69.98       67.41            72.48             pass
ota_loop              cmfb_phase_margin_deg           at least 45 deg         90.84         97.26       97.27            92.08             pass
gain_loop             cmfb_phase_margin_deg           at least 45 deg         53.11         60.4        60.1             53.54             pass
gain_loop             gain                            8.742 to 9.858          9.815         8.707 fail  9.307            9.491             fail
ota_settle            settle_ns                       at most 70 ns, stretch  49.32         30.5        35.57            37.25             pass
pd                    supply_ua                       at most 10 uA           0.758         1.605       0.6159           2.22              pass
gain_startup          startup_ns                      at most 780 ns          559.1         415.7       539.4            467.7             pass
switches              ron_boot_0p9_ohm                at most 2000 ohm        511.4         837.2       720.7            645.6             pass
switches              ron_boot_1p3_ohm                at most 2000 ohm        530.2         878.3       776.1            659.4             pass
switches              ron_pmos_1p3_ohm                at most 4000 ohm        3103          1251        2524             1315              pass
switches              ron_nmos_0p5_ohm                at most 4000 ohm        491.3         964.9       1051             590.3             pass
headroom_ota          ota_sat_margin_mv               at least 50 mV          167.4         51.36       65.72            133.8             pass
headroom_gain         g_sat_margin_mv                 at least 50 mV          387.3         207.9       299.4            413.7             pass
comparator_threshold  threshold_error_mv              at most 22.9 mV         7.747         0.2525      5.247            7.247             pass
ota_offset            offset_mv (3 sigma of 10)       at most 4 mV            1.983         1.98        1.983            1.977             pass
trim                  pole_error                      at most 0.005           0.001708      0.001018    0.003576         0.003442          pass
trim                  pole_error (every sample of 8)  at most 0.005           not run       not run     not run          not run           not run
trim                  pole_error_untrimmed            reported                0.006444      0.0224      0.01062          0.01054           reported
trim                  pole_uncompensated              0.6 to 0.75             0.6591        0.6587      0.6588           0.6597            pass
trim                  best_code                       1 to 6                  1             7 fail      4                4                 fail
trim                  best_code (every sample of 8)   1 to 6                  not run       not run     not run          not run           not run
====================  ==============================  ======================  ============  ==========  ===============  ================  ========

Two rows fail, both at ff_hot_low (ff, 1.62 V, 125 C).

G's gain is 8.707 against at least 8.742. At 1.62 V and 125 C the output resistance of G's PMOS
loads shunts the load resistor, which is the deficit described for ss_hot in the note "Gain stage
gain low at ss_hot after fingering", and fast devices make it larger. With the same layouts G is
9.44 at ff_hot (1.98 V) and 8.94 at ss_hot, so the supply alone costs 0.73 at ff. headroom_gain
shows the common-mode controlled load with 0.21 V of Vds - Vdsat at ff_hot_low, against 0.56 V at
ff_hot and 0.24 V at ss_hot, and G draws 302 uA there against 233 uA at ss_hot.

The best trim code is 7 against 1 to 6. The pole error is still met (0.0010), but only at the last
code, so the spare code at the top end that the row asks for is used up. The pole at the
design-centre code 2 is 0.9776, against 1.0011 at ff_hot and 0.9803 at ss_hot (best code 5 there).
The compensation through Cf scales with G, and G is lowest at this corner, so the pole sits furthest
below 1.

Three passing rows have little margin. G's gain at ss_cold_high is 9.815, 0.4 % under its maximum.
The OTA's saturation margin at ff_hot_low is 51.4 mV against 50 mV. At the two passive crossings
the trimmed pole error is 0.0034 to 0.0036, because the trim steps there are uneven: at
ff_passives_high the step from code 2 to 3 is 0.0010 and from code 3 to 4 is 0.0130.

The comparators' input pairs were later enlarged to four times their area, for their mismatch
(see the note on comparator offsets under mismatch), and the table above predates that. The
comparator threshold bench was run again at the four crossings with the new pairs
(`signoff sim benches/crossings/crossings.toml comparator_threshold`): the threshold error is
9.5 mV at ss_cold_high, 2.5 mV at ff_hot_low and 7.5 mV at both passive crossings, against 22.9 mV,
and the slowest decision takes 2.84 ns, at ss_passives_low. The other benches were not run again.

The trim bench was also run again at the crossings with the re-centred array and the enlarged
comparators (`signoff sim benches/crossings/crossings.toml trim --samples 0`). The best codes are
1 at ss_cold_high, 5 at ss_passives_low and 3 at ff_passives_high, with pole errors of 0.0013 to
0.0015. At ff_hot_low the search ends at code 7 with the pole at 0.9939, 0.0061 from z=1, which now
misses the 0.005 of the specification as well as the spare code. Both misses at ff_hot_low stay
open in ``signoff/pending``.

G was mended afterwards (see the note on its gain over supply, temperature and passives), and
gain_loop, gain_startup and headroom_gain were run again at the four crossings on its new extracted
layout (`signoff sim benches/crossings/crossings.toml BENCH`). G is 9.242 at ss_cold_high, 9.150
at ff_hot_low, 9.146 at ss_passives_low and 9.413 at ff_passives_high, against 8.742 to 9.858,
so its row is met at ff_hot_low. The common-mode loop margin, now read on the broken loop, is 71.6,
79.8, 87.5 and 71.0 deg, the start-up 441.8, 362.6, 393.0 and 291.2 ns, and the saturation margin
402.4, 250.9, 352.2 and 423.6 mV, in the same order. The trim bench was not run again at the
crossings after this change.

G's bias loop was then changed to 16:1 for its spread under mismatch (see the note on G under
mismatch), and gain_loop, gain_startup and headroom_gain were run at the four crossings once more,
on the new extraction. G is 9.319 at ss_cold_high, 9.086 at ff_hot_low, 9.171 at ss_passives_low
and 9.377 at ff_passives_high. The common-mode loop margin is 74.8, 85.8, 87.8 and 74.4 deg, the
start-up 396.5, 355.6, 379.1 and 376.4 ns, and the saturation margin 376.6, 249.8, 352.0 and
379.9 mV, in the same order, with headroom_gain's replicas now at G's sizes. The trim bench at the crossings without samples
(`signoff sim signoff/crossings.toml trim --samples 0`) gives best codes 3, 5, 5 and 2 with pole
errors of 0.0004, 0.0016, 0.0007 and 0.0011.

Crossings of supply, temperature and passives
=============================================

The four locked corners pair the low supply with slow transistors and the high supply with fast
ones, and tie the resistors and capacitors to the transistors (high at ss, low at ff). The
specification's ranges of 1.62 to 1.98 V and -40 to 125 C also allow the crossings, so we run the
block benches at four more corners. The corners are defined once in
``benches/crossings/corners.toml``. ``signoff/crossings.toml`` runs in CI with the rows that once
missed there: G's gain and common-mode loop at all four crossings, and the trim search without
mismatch samples at ff_hot_low and ff_passives_high, whose best codes lie at the top and the bottom
of the range. ``benches/crossings/crossings.toml`` includes the main configuration and these
corners, and ``make crossings`` runs every block bench there for the full table below.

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
read. ``CROSSINGS_OUT`` moves the output folder and ``CROSSINGS_JOBS`` the corners run at once.

Two parts are left out. The wake bench is not run, because its 128-code run takes 15 to 30
CPU-minutes a corner. The trim rows with 8 mismatch samples are listed as not run, because they
would add 32 trim searches of 1 to 2 CPU-minutes each. ota_offset does run its 10 mismatch samples
at every crossing, since each sample is one operating point and the 40 runs take under a minute.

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
ota_loop              OTA, passive integrator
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

The table below is ``build/crossings/table.rst`` from ``make crossings CROSSINGS_JOBS=4`` on the
circuit with the mended G and the re-centred trim (base capacitor 33 fF), with the trim bench
carrying the top level's wire estimates. The whole target took 12.7 CPU-minutes (user time of
make and its children) and 4.4 minutes of wall time on eight cores.

====================  ==============================  =============================  ============  ==========  ===============  ================  ==================
Bench                 Figure                          Limit                          ss_cold_high  ff_hot_low  ss_passives_low  ff_passives_high  Result
====================  ==============================  =============================  ============  ==========  ===============  ================  ==================
ota_loop              phase_margin_deg                at least 55 deg                78.36         81.83       79               85.41             met
ota_loop              cmfb_phase_margin_deg           at least 45 deg                99.96         104.4       104.7            101.5             met
gain_loop             cmfb_phase_margin_deg           at least 45 deg                74.77         85.82       87.83            74.38             met
gain_loop             gain                            at least 8.742, at most 9.858  9.319         9.086       9.171            9.376             met
ota_settle            settle_ns                       at most 70 ns                  49.32         30.5        35.57            37.25             met (stretch)
pd                    supply_ua                       at most 10 uA                  0.758         0.9707      0.6149           1.354             met
gain_startup          startup_ns                      at most 780 ns                 396.5         355.6       379.1            376.4             met
switches              ron_boot_0p9_ohm                at most 2000 ohm               512           846.5       716.9            646.9             met
switches              ron_boot_1p3_ohm                at most 2000 ohm               530.9         889.4       771.9            660.8             met
switches              ron_pmos_1p3_ohm                at most 4000 ohm               3103          1251        2524             1315              met
switches              ron_nmos_0p5_ohm                at most 4000 ohm               491.3         964.9       1051             590.3             met
headroom_ota          ota_sat_margin_mv               at least 50 mV                 167.4         51.36       65.72            133.8             met
headroom_gain         g_sat_margin_mv                 at least 50 mV                 376.6         249.8       352              379.9             met
comparator_threshold  threshold_error_mv              at most 22.9 mV                9.495         2.495       7.495            7.495             met
ota_offset            offset_mv (3 sigma of 10)       at most 4 mV                   -1.76, 1.999  -1.759, 2   -1.756, 1.997    -1.76, 2.001      met
trim                  pole_error                      at most 0.005                  0.0003618     0.001552    0.000709         0.001129          met
trim                  pole_error (every sample of 8)                                 not run       not run     not run          not run           not run
trim                  pole_error_untrimmed            no limit                       0.0003618     0.009586    0.01029          0.005071          measured (stretch)
trim                  pole_uncompensated              at least 0.6, at most 0.75     0.6577        0.6576      0.6573           0.6582            met
trim                  best_code                       at least 1, at most 6          3             5           5                2                 met
trim                  best_code (every sample of 8)                                  not run       not run     not run          not run           not run
====================  ==============================  =============================  ============  ==========  ===============  ================  ==================

Every row is met. Two rows had missed at ff_hot_low (ff, 1.62 V, 125 C) before: G's gain was
8.707 against at least 8.742, and the trim search ended at code 7 with the pole 0.0061 from z = 1.
At 1.62 V and 125 C the output resistance of G's PMOS loads shunted the load resistor, and G was
lowest there while ss_cold_high had it at 9.815, so the pole spread over about six trim steps.
G was mended (notes "Gain stage gain over supply, temperature and passives" and "Gain of G under
mismatch") and the trim range moved down by about 1.2 codes (note "Trim range at the crossings").
G now spans 9.086 to 9.376 at the crossings, and the best codes are 2 to 5.

One passing row has little margin. The OTA's saturation margin at ff_hot_low is 51.4 mV against
50 mV, unchanged by this work. The decision of the comparator at the threshold bench's tap takes at
most 2.84 ns, at ss_passives_low.

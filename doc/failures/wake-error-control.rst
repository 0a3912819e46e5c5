Error control of the whole-circuit run
======================================

A 128-code run on the extracted core took 1,000 to 1,850 CPU-seconds, against the 10 CPU-minutes
that CI can afford for each of its six runs. About 80 % of that is device evaluation (some 1,300
BSIM4 instances), so the cost follows the Newton iterations, about 4.7 per time point. The time
points gather in the 15 ns after each phase edge, about 35 for each edge event and 460 a cycle.

We searched the error control on two short runs of the same extracted netlist, with the strobe
already moved (see the note on bubbles): the first 3 us from the earliest release at ss_hot, where
we compared each decision of comparators 3 to 5 with G's output and the taps at the strobe, and
the latest-release run at ff_hot up to VALID, where the sequencer must count 8 cycles (VALID at
1.759 us). All runs are damped trapezoidal (xmu 0.4) unless noted.

=========  ========  =====  ==========  ===============  ==================================
reltol     chgtol    trtol  iterations  wrong decisions  sequencer at ff_hot
=========  ========  =====  ==========  ===============  ==================================
1e-4       1e-13     3      34,124      1 of 27 (2 mV)   counted right in earlier runs
1e-4       1e-13     7      27,292      1 (30 mV)        not run
2e-4       1e-13     3      29,144      0                VALID at 0.98 us, miscounted
2e-4       1e-13     5      25,360      1 (6 mV)         VALID never rose
2e-4       1e-13     5      28,406      1 (4 mV)         right with xmu 0.2, wrong at trtol 3
3e-4       1e-13     3      25,161      3 (up to 39 mV)  not run
1e-4       1e-14     7      47,765      1 (3 mV)         not run
2e-4       1e-14     7      39,090      0                right
2e-4       1e-14     12     32,851      0                right
2e-4       3e-14     7      30,067      1 (4 mV)         right
=========  ========  =====  ==========  ===============  ==================================

The charge tolerance is what the kit's flops need. ngspice takes the larger of reltol times a
capacitor's charge and chgtol as the charge that a step may misplace, and a flop's internal node
holds about 2 fC, so at chgtol 1e-13 its steps were hardly limited and the counter captured its own
next state at ff_hot. At the default 1e-14, or 3e-14, every setting counted right. A looser Newton
tolerance than 2e-4 moves decisions by tens of millivolts. An earlier trial with chgtol 1e-12
cut the iterations by a third, but wrong decisions rose to 3 of 27 and bubbles appeared.

The wake deck runs at reltol 2e-4, chgtol 3e-14 and the default trtol, about 12 % fewer iterations
than the deck before it. The 10-minute figure is not reached by error control alone, and stays
open in ``signoff/pending``. ``make wake-numerics`` compares m* at these settings with a run at
reltol 2e-5, at +0.37 of full scale from the earliest release. It was run on the extracted core
before the trim array was re-centred (trim code 2):

=======  ============  ============  ==========  =============================
Corner   m*, deck      m*, tight     Difference  CPU-seconds, deck and tight
=======  ============  ============  ==========  =============================
tt       0.37023       0.37023       0.000 %     1373 and 2647
ff_hot   0.370039      0.37002       0.002 %     1282 and 2083
=======  ============  ============  ==========  =============================

Both differences are far inside the 0.1 % of full scale that we allow. At tt the mean codes were
equal (0.37054). At ff_hot they differed by 0.22 % (0.37054 at the deck's tolerance, 0.36830 at the
tight one), and the window term took that up, as expected of a chaotic loop. The tight run at tt outlasted the bench's 40 minutes under signoff, so it
was finished by hand from the same deck, and ``make wake-numerics`` now runs through
``benches/numerics/numerics.toml``, which triples the time-outs.

Device bypass and one circuit for both runs
-------------------------------------------

ngspice evaluates every device at every Newton iteration unless ``bypass`` is set, and most of
the macro's 1,375 transistors sit still between the phase edges. With ``bypass=1`` a 5 us run from
the earliest release at tt took the same iterations and time points (58,038 against 58,214) and
224 instead of 332 transient CPU-seconds. A whole 128-code run at tt took 1,019 CPU-seconds
against 1,522 without bypass, both run side by side. Over the first 22 codes y1 differed by at
most 1.5 mV between the two.

The short run used to be an ngspice process of its own, and each process spends about 40 s
expanding the kit's transistor subcircuits (1,375 instances, about 300,000 lines) before its first
time point. The deck now runs the 128-code run and then the short run on the same circuit, with
PD moved by ``alter``, which saves one expansion for each of the six runs.

``make wake-numerics`` on the extracted core at trim code 3, with bypass:

=======  ============  ============  ==========  =============================
Corner   m*, deck      m*, tight     Difference  CPU-seconds, deck and tight
=======  ============  ============  ==========  =============================
tt       0.37039       0.37026       0.013 %     1822 and 3487
ff_hot   0.37007       0.37006       0.001 %     1708 and 3039
=======  ============  ============  ==========  =============================

The mean codes were 0.37054 in all four runs, and no run had a bubble. The CPU-seconds of this
table come from four runs sharing the machine with other work, and show how much the host moves
them: the same deck took 981 transient CPU-seconds at tt an hour earlier.

We also tried, with bypass, to loosen the error control once more on 2.5 us runs (iterations
against 28,602 at the deck's settings):

=====================================  ==========  ==================================
Setting                                iterations  sequencer at ff_hot
=====================================  ==========  ==================================
trtol 12                               24,251      VALID never rose
trtol 20                               21,610      VALID never rose
reltol 3e-4                            25,390      VALID at 0.98 us, miscounted
Gear instead of damped trapezoidal     36,787      right, but more iterations
Gear at chgtol 1e-13                   20,690      VALID at 0.98 us, miscounted
=====================================  ==========  ==================================

In the trtol 20 run the counter's low bit rose at a rising CLK edge and fell again at the falling
edge, when the master latch opens and the slave latch closes. The kit's cell netlists carry no
junction areas, so those internal nodes are very fast, and a longer step across the falling edge
lets the master's new value through the slave. A delay gate in front of each D input changed
nothing, since D is settled long before that edge. The kit's flops therefore hold the deck at its
present settings. A 128-code run takes about 1,000 CPU-seconds on a quiet machine and up to about
1,800 on a busy one, against 10 CPU-minutes, and stays open in ``signoff/pending`` after this third
attempt.

Where the time goes
-------------------

ngspice's own accounting of a 6 us run from the earliest release at tt (13,170 time points,
69,920 iterations, 196 transient CPU-seconds on a quiet machine) gives 132 s to loading the
devices, 35 s to factoring the matrix, 10 s to solving it and 5 s to the truncation estimate.
After VALID a cycle takes 318 time points, nearly all of them in four bursts of 5 to 10 ns that
follow the phase edges: 0 to 13 ns after the rising CLK edge, 97 to 103 ns, and 112 to 121 ns.

We replaced the sequencer by two voltage sources, only to weigh it. Its 294 transistors cost about
4 s of factoring in that run and nothing that we could tell apart from the host's noise in device
loading, because they sit still between edges and device bypass skips them. A smaller sequencer or a gated clock for it would therefore
not help. Instruction counts later showed that a smaller sequencer would help (see *Time points
and device evaluations of the whole-circuit run*): it costs about a fifth of every Newton
iteration, because no device is bypassed in the first iteration of a time point and each
transistor adds five equations to the matrix. A copy of the kit's model file with the body-resistance network turned off
(rbodymod 0) took the same iterations in 134 s, since each transistor then carries three nodes
fewer. It changes the kit's model, so it is recorded here as a measure of where the time goes and
is not used.

Two more settings were tried on 2.5 us runs from the earliest release at ff_hot, after the
comparators' input pairs were enlarged (27,160 iterations at the deck's settings). vntol 3e-5
with abstol 1e-9 took 27,238 iterations, so the absolute tolerances do not bind. trtol 10 took
23,524, but VALID rose at 0.78 us instead of 1.56 us, the same miscount of the kit's flops as at
trtol 12.

Looser truncation with time points forced at the clock edge
-----------------------------------------------------------

A fourth attempt separated the flops from the analog loop. In a 2.5 us run from the earliest
release at ff_hot, at trtol 20, the counter's low bit rose at each rising CLK edge and fell again
0.23 ns after the buffered clock fell, so VALID never rose. Two pulse sources on their own resistors
put eight breakpoints 0.2 ns apart across the falling CLK edge, where ngspice restarts each time with
backward Euler at a tenth of the gap. With them the counter counted right at trtol 20 (VALID at
1.5633 us, against 1.5634 us at the deck's settings) in 19,954 iterations instead of 27,816, and in
17,687 at chgtol 1e-13. Junction areas on the kit's cells (w times 0.29 um, in a copy outside the
project) changed nothing at trtol 20.

Whole 128-code runs at tt, made beside each other on a loaded machine, then showed that the loop
itself needs the default truncation tolerance:

============================  ==========  ==========  ==========  ==========================
Run at tt                     m*, +0.37   m*, -0.6    m*, +0.6    Bubbles (+0.37, -0.6, +0.6)
============================  ==========  ==========  ==========  ==========================
deck (trtol 7, CI run)        0.370369    -0.600288   0.600481    0, 0, 0
trtol 20, chgtol 3e-14        0.370329    -0.582032   0.604903    1, 1, 0
trtol 20, chgtol 1e-13        0.374705    -0.576446   0.589220    29, 34, 30
============================  ==========  ==========  ==========  ==========================

At -0.6 of full scale m* moved by 1.8 % of full scale, eighteen times what we allow, so the
breakpoints were not kept and the deck stays at the default trtol. The same holds for a bench of
our own: a maximum step of 1 ns instead of 0.05 ns in the comparator threshold bench made D5 flip
46.5 mV from the nominal threshold at ss_hot instead of 1.5 mV. That bench now stops at the flip
instead, which halves its time with the same figures (1.495 mV at ss_hot, 8.495 mV at ff_hot).

The drawn blocks' fingers
-------------------------

The extraction gives each finger of a drawn device as a transistor of its own, so the OTA has 199
transistors against 38 on its schematic (the input pair alone 40 fingers of 7 um), G 80 against 29
and the passive integrator 264. Unlike the sequencer, the OTA and G move at every time point, and
device bypass does not skip them. To weigh them, a copy of the extracted netlist outside the
project had each group of parallel fingers (same nets, same W and L) merged into one device with
the summed width, the finger count as nf and the summed junction areas. Each run is the first 5 us
of the -0.6 FS deck at tt, made two at a time while other runs shared the machine. The
second column counts the transistor lines of the cell netlist, sequencer and comparators included:

=====================================  ===========  ==========  ===========  =====================
Netlist                                transistors  iterations  time points  transient CPU-seconds
=====================================  ===========  ==========  ===========  =====================
extracted, as signoff gives it         957          57,487      10,885       194.8
OTA's fingers merged                   826          58,070      11,064       164.1
G's fingers merged                     907          57,392      10,950       177.7
OTA, G and integrator merged           756          57,965      10,944       135.7
=====================================  ===========  ==========  ===========  =====================

The iterations and time points stay the same, so the cost follows the number of moving devices:
each finger of the OTA or G costs about 0.12 to 0.18 % of the run. The fingers of one device are
parallel, so they need not be evaluated one by one. ``make extracted`` takes the netlist that
``signoff extract`` writes from each drawn layout and writes each group of parallel fingers (same
model, W, L, gate, bulk and channel nets) as one instance with ``m`` equal to the finger count,
which ngspice evaluates once and multiplies, and the kit's ``mult`` equal to it too, so that the
mismatch of the instance is that of the fingers' whole gate area. Each channel net keeps the
junction area and perimeter of its own stripes, and every parasitic capacitor is kept. Unlike the
trial above, which summed the widths, the instance keeps a finger's W, because the kit scales
its corner shift of the threshold with the instance's W, which in the layout is a finger's. The OTA
becomes 75 instances, G 31 and the passive integrator 244. ``signoff/bealoop.toml`` names these
files with ``extracted``, and signoff matches each to its schematic before any bench runs.

Combining changes only the numerics. The first 1.2 us of the same deck, from the earliest release
at tt, on both netlists at the deck's tolerance and at reltol 2e-5 (y1 in mV at the hold instants
of the wake-up cycles):

=================  ========  ========  ========  ==============
Run                0.786 us  0.981 us  1.177 us  CPU-s (4 at once)
=================  ========  ========  ========  ==============
fingers, deck      -14.852   -17.873   -196.087  51.8
combined, deck     -15.010   -28.745   -207.035  40.0
fingers, tight     -23.031   -28.689   -206.921  97.5
combined, tight    -23.029   -28.692   -206.931  66.6
=================  ========  ========  ========  ==============

At the tight tolerance the two netlists agree within 0.01 mV, so they are the same circuit; at
the deck's tolerance each lands within 11 mV of it during the wake-up, before the window, and
the window's figures are judged on m*, which the run at ten times tighter tolerance checks.

``make wake-numerics`` on the combined netlist, trim code 3, the two corners of each tolerance run
side by side:

=======  ============  ============  ==========  =============================
Corner   m*, deck      m*, tight     Difference  CPU-seconds, deck and tight
=======  ============  ============  ==========  =============================
tt       0.37043       0.37026       0.016 %     943 and 2117
ff_hot   0.37005       0.37002       0.002 %     883 and 1825
=======  ============  ============  ==========  =============================

The mean codes were 0.37054 in all four runs, and no run had a bubble.

CPU time of CI and the host
---------------------------

Two clean-clone runs of ``.ci/run`` on the same eight-core host kind, with the same circuit and
the same figures, printed 148.3 and 212.7 CPU-minutes against the budget of 150 (1597 and 2217 s
of wall time). For the second, a copy of ``.ci/run`` outside the project printed the shell's
``times`` after each stage: ``make all`` took 0.25 CPU-minutes, ``make test`` 0.7, ``signoff run``
of the main configuration 207.5 and the four block configurations 3.1 together. The six wake
commands took 160.1 of the 207.5 (128-code runs of 1,385 to 1,612 CPU-seconds, against 883 to
1,110 in the first run).

The same tt run alone on the host of the second run (``make wake``) took 1,129 CPU-seconds for
the same 304,691 Newton iterations that took 1,594 inside CI. The first 2.5 us of the tt deck,
27,817 iterations each time, took:

============================  ===================
Copies running at once        CPU-seconds, each
============================  ===================
1                             84.6
4                             101.9 to 102.3
8                             114.9 to 116.3
============================  ===================

So a run's CPU time grows by more than a third when the host's eight cores are all busy, and the
same load cost about half as much again on the second host as on the first (883 to 1,110 against
1,385 to 1,612 CPU-seconds a 128-code run). The other benches at tt, run through ``signoff sim`` one
bench at a time, some of them beside up to three other simulations (user CPU-seconds): model 190
(its first-integrator bench 80, its trim search 62, its comparator mismatch runs 27), trim with its
8 mismatch samples 943 (its nine runs at once), comparator_threshold 59, flow 57, pd 23, and 10 or
less for each of the rest. At the second host's speed the six 128-code runs alone come to about 113
CPU-minutes, and the rest of ``.ci/run`` to some 45 to 50, so the budget is held only on a quiet,
fast host. A trim session spends 7.3 CPU-seconds loading the deck and 3.5 on each reset that a new
code or start sign needs; doing without the resets would save about 3 CPU-minutes in CI, which does
not change this.

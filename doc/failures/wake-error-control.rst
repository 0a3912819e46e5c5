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

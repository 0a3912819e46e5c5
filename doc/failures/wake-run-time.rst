Time points and device evaluations of the whole-circuit run
===========================================================

A 128-code wake run on the extracted core takes 883 to 1,612 CPU-seconds, against the 10 CPU-minutes
that CI can afford for each of its six runs. The error control is already at the loosest setting
that the whole circuit tolerates (see *Error control of the whole-circuit run*), so before trying
anything else we measured where a run spends its work.

All figures below come from a slice of the wake deck at +0.37 of full scale, with PD released at
the earliest phase, on the extracted core with the drawn blocks' fingers combined. It is counted
from 1.6 us (VALID rises at 1.5635 us) to 3.6 us, which is 10.24 clock cycles of the converting
loop. ``make
wake-slice`` runs it at tt and ff_hot through signoff and prints the figures. ngspice's counts
do not depend on the host's load, so levers are compared on Newton iterations. This host has no
hardware counters for ``perf stat``, so instructions were counted with callgrind.

The counts move by a few percent with anything that touches the numerics. The same slice run by
hand, without the ngspice settings that signoff writes for its runs (``ngbehavior=hsa`` among
them), took 21,777 iterations instead of 22,769 at tt. Runs compared with each other below were
therefore always made the same way.

What a cycle costs
------------------

=================================================  ===========  ===========
Slice, 1.6 to 3.6 us                               tt           ff_hot
=================================================  ===========  ===========
Newton iterations                                  22,769       22,461
time points tried                                  4,316        4,253
accepted, a cycle                                  305.5        296.3
rejected by the truncation test, a cycle           116.0        119.0
rejected because Newton did not converge           0            0
iterations per accepted time point                 7.28         7.40
iterations per time point tried                    5.28         5.28
ngspice's load time, share of the transient time   70 %         72 %
factor time                                        13 %         12 %
solve time                                         3.5 %        3.2 %
truncation test time                               3.6 %        3.6 %
=================================================  ===========  ===========

The shares of ngspice's transient time move by about two points from run to run with the host's
load (a second run at tt gave 72 % and 11 %). The counts do not move.

ngspice counts both kinds of rejection together. To separate them we ran the same slice with the
Newton limit for a time point (``itl4``) raised from 10 to 40. A try that had failed at 10
iterations would then have converged or failed later, and so changed the counts, but both corners
gave exactly the same iterations and time points as before. Every rejection is a truncation
rejection, so more than a quarter of all tries are thrown away after Newton has converged.

Where the time points are
-------------------------

The edges of one cycle, in ns after the middle of the rising CLK edge, at tt (ff_hot in
parentheses):

====================================================  ===============
Edge                                                  ns
====================================================  ===============
sequencer's buffered clock rises                      0.22 (0.15)
STB falls                                             0.66 (0.50)
comparator latch resets                               0.82 (0.60)
p2e falls                                             1.04 (0.86)
p2 falls                                              3.51 (2.70)
p1e and p1 rise                                       7.94 (6.07)
CLK falls                                             97.66 (97.66)
sequencer's buffered clock falls                      97.95 (97.84)
p1e falls                                             98.80 (98.63)
p1 falls                                              101.34 (100.54)
STB rises                                             113.09 (109.74)
comparator latch decides                              114.75 (111.74)
p2 rises                                              116.68 (112.53)
====================================================  ===============

Each accepted time point is counted for the last edge that began before it (0.5 ns ahead of its
mid-supply crossing), or as quiet once 15 ns have passed since that edge:

===========================================================  ======  ======
Accepted time points a cycle, after                          tt      ff_hot
===========================================================  ======  ======
the rising CLK edge                                          3.9     2.9
STB's fall (sequencer clock, latch reset, p2e's fall)        34.9    31.3
p2's fall                                                    40.0    36.2
p1's rise                                                    59.2    58.7
the falling CLK edge (sequencer clock)                       8.8     7.8
p1e's fall                                                   34.2    32.1
p1's fall                                                    36.2    39.7
STB's rise (comparators deciding)                            25.2    21.3
p2's rise                                                    43.5    46.0
quiet, more than 15 ns after an edge                         19.7    20.3
===========================================================  ======  ======

The CLK edges themselves cost about 13 points a cycle. Nearly all the rest follow the
switched-capacitor edges, where the phase drivers swing 0.5 pF in under a nanosecond and the
sampling and integrating capacitors share their charge through the switches and the OTA. The
latch decision is about 25 points a cycle, and the sequencer's clock edges fall inside the CLK
bursts. ngspice does not report which device's charge sets a step. An estimate of the step from
the node voltages alone came out 16 times shorter than the steps taken, so the points are
assigned to edges here and not to nets.

Where the instructions go
-------------------------

callgrind counted one cycle from 1.6 us at tt, run by hand without signoff's ngspice settings:
24.8 x 10^9 instructions in 2,151 Newton iterations, or 11.5 million an iteration. The ngspice
binary has no symbols, so the functions are named by their place in the Newton loop (load,
factor, solve each once an iteration) and by what they call.

======================================================  ============
Part of an iteration                                    Instructions
======================================================  ============
BSIM4 evaluation of the instances (with exp and log)    40.8 %
BSIM4 stamping into the matrix                          2.8 %
other devices' loads                                    2.4 %
clearing the matrix                                     2.9 %
KLU numerical refactorisation                           33.1 %
KLU solve                                               9.2 %
copying the state vector                                2.8 %
convergence test and truncation test                    1.5 %
the rest                                                4.5 %
======================================================  ============

callgrind counts each byte of a ``rep`` string operation as an instruction, which inflates the
clearing and copying lines. ngspice's own clock gives the load a larger share (70 %) and the
factor a smaller one (13 %), so an instruction of device evaluation takes longer than one of KLU.

Two facts explain the cost of an iteration. First, ngspice reports 6,675 equations for the wake
deck, and a deck with one kit transistor shows that each brings five of its own (three of them the
body-resistance network). So about 5,900 equations are inside the 1,182 transistor instances and
some 760 are the circuit's nodes and source branches. Second, device bypass skips a transistor
whose terminal voltages moved less than the Newton tolerance, but ngspice never bypasses in the
first iteration of a time point, where it extrapolates. Of 2,543,664 instance loads in that cycle,
1,182,219 were full evaluations (46 %), and about 500,000 of those were the first iterations of the
422 tries, in which every instance is evaluated whether it moves or not.

What the kit cells cost
-----------------------

To weigh the sequencer, a copy of the netlist outside the project replaced it by two PWL
sources that drive RST and VALID through 300 ohm at the instants of the transistor run. The same
slice and the same callgrind cycle were then run by hand at tt:

======================================================  ===========  ===========
Run by hand at tt                                       sequencer    two sources
======================================================  ===========  ===========
Newton iterations, slice                                21,777       21,864
accepted time points, slice                             3,071        3,099
instructions an iteration, one cycle                    11.5 M       9.3 M
transistor instances loaded an iteration                1,182        888
full evaluations an iteration                           550          469
KLU refactorisation, instructions an iteration          3.81 M       3.02 M
======================================================  ===========  ===========

The sequencer's kit flops force no time points and no iterations after VALID, but its 294
transistors cost about a fifth of every iteration, because each is evaluated in the first
iteration of every try and adds five equations to the matrix. This corrects *Error control of
the whole-circuit run*, section *Where the time goes*, which weighed the sequencer by CPU-seconds
on a shared host and found nothing in device loading. The comparators' latches, by contrast,
force about 25 of the 305 time points of a cycle, and their 231 transistors are evaluated in the
first iteration of every try like any others.

Levers tried
------------

Every lever was tried on the slice at tt, against the plain slice run the same way (22,769
iterations with signoff's ngspice settings).

=============================================================  ==========  ========  ========
Lever                                                          iterations  accepted  rejected
=============================================================  ==========  ========  ========
none                                                           22,769      3,128     1,188
1. maximum step 2 ns instead of 10 ns                          23,341      3,638     1,186
2a. CLK as a behavioural source, same 1 ns ramps, no           22,833      2,633     1,085
    breakpoints
2b. CLK as a behavioural source, raised-cosine 1 ns edges      23,566      2,714     1,114
=============================================================  ==========  ========  ========

1. A shorter maximum step was meant to stop the step from growing through the quiet part of the
   cycle and being rejected when the next edge starts. The rejections did not change, so they
   are not made at the start of an edge but inside the bursts. The quiet points only added
   iterations (+2.5 %). A 0.5 ns maximum, run by hand without signoff's settings, took 25 % more
   iterations than the deck's 10 ns, with 1,175 rejections against 1,168.
2. The CLK source's four corners a cycle are breakpoints, where ngspice restarts with backward
   Euler at a tenth of the last step. A behavioural source has no breakpoints and keeps the
   bench's 1 ns edges through 50 ohm. It saved 13 to 16 % of the time points, but Newton needed
   more iterations for each (8.7 with either shape, against 7.3), so the iterations stayed
   (+0.3 %) or rose (+3.5 %). The fewer tries save full evaluations in their first iterations,
   worth about 1 % of the instructions by the split above, which is less than the counts move
   with any change of the numerics. The pulse source stays.

Neither lever was kept, and ``benches/wake.sp`` is unchanged. No lever was tried on the error
control itself, which stays at reltol 2e-4, chgtol 3e-14 and the default trtol.

What is left
------------

The time points belong to the circuit's own switched-capacitor edges, resolved at the error
control that the whole-circuit note shows to be needed. The cost of an iteration follows the
number of transistor instances, whether they move or not, because each is evaluated at the first
iteration of every try and the kit's model gives each five equations in the matrix. Neither is
reached by an ngspice option that we know to keep the accuracy. ngspice has no bypass tolerance
of its own (bypass uses reltol, vntol and abstol), and there are no Newton failures for a higher
iteration limit to save.

What would move the run time is fewer transistors. The sequencer is the clearest case, since it
does nothing after VALID and costs about 19 % of each iteration. A sequencer with fewer transistors,
or a bench that does not simulate it past VALID, is a change of the circuit or of what the wake
row verifies, and is left to the design. The kit's body-resistance network is about half of the
matrix, but it is the kit's model and is not changed.

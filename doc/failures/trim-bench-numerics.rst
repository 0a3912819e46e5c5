Trim pole moved by the integration error
========================================

The trim bench at tt read a pole of 0.9915 at code 2 with the default trapezoidal integration and
reltol 1e-3, 0.9936 at reltol 1e-4 and 0.99995 at 3e-4, with cycle-to-cycle ratios that wandered
by up to 0.002. At reltol 1e-5 and 1e-6 both gave 1.0022 with steady ratios. The first two
figures were off by more than a trim step (0.0067).

The runs differ only by 20 mV on y2, so every charge error at a switching edge that depends on the
step sequence lands in the difference. Limiting the step to 0.2 ns at reltol 1e-4 gave 1.0021,
so the time step across the clock edges was the cause rather than the Newton tolerance.

1. The trim deck now integrates with Gear at reltol 3e-4. Over four cycles that gives 1.00268 at
   code 2, against 1.00276 at 1e-4, 1.00279 at 1e-5 and 1.00279 with trapezoidal integration at
   1e-5, in 36 CPU-seconds a code instead of 130.
2. The run is four cycles instead of six, and the search brackets the pole by the secant from the
   centre code, which needs two or three codes, so a corner takes 66 to 107 CPU-seconds.
3. On the re-centred array the default trtol still read the later cycles' ratios 7e-4 above
   reltol 1e-5, against 1e-5 with trtol 1 at the same reltol. The deck now sets trtol 1.
4. The pole is now the ratio over the first cycle. In a run of six cycles at reltol 1e-5 the
   ratio rose by 5e-4 over the first three cycles and fell again, because y2 drifts 3 mV a
   cycle and G's gain follows it, so more cycles only move the level that is read.
5. The uncompensated circuit has a deck of its own and runs at the centre code only. On one
   machine and netlist a corner now takes 73 to 106 CPU-seconds (tt 75, ss_cold 91, ss_hot 106,
   ff_hot 73) against 124 to 264 for the four-cycle search from code 2.
6. Outside signoff ngspice sets up each run with two threads, so a session sets num_threads to
   1 itself before the first run.

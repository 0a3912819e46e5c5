Baselines of the benches whose loads changed
============================================

When the model's integrator bench and the trim bench were given the loads that the circuit puts
on y1 and on G's outputs, the first baseline of the model read figures that were partly the new
ones. The run started at four corners, and the integrator deck and the trim deck were edited
while it ran. A command bench reads its decks only when it reaches them, minutes after the
start, so all four corners simulated the new integrator deck and ss_hot and ff_hot the new trim
deck. That run gave a = 0.29963 at tt and charge errors up to 0.154e-3 of full scale, against
0.29977 and 0.018e-3 for the committed benches (model, tt, extracted core).

A second slip came when the CPU seconds of the trim bench were taken by running its command
outside signoff. Without signoff's .spiceinit, which sets ngbehavior to hsa, the search at
ss_cold found code 3 with the pole at 1.00332, where signoff's run of the same netlist finds
code 4 at 1.00090 (trim, ss_cold, extracted passive integrator).

1. Every baseline is now run from a clean export of the committed tree (git archive), with the
   same extracted netlists, so that no edit in the worktree can reach it.
2. A command bench that is run by hand for its CPU seconds gets signoff's .spiceinit through
   HOME, and its figures are checked against signoff's run before its time is used. The trim
   bench then reproduces signoff's best code and pole error at all four corners.

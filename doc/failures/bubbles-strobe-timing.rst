Thermometer bubbles from the boost turn-off
===========================================

With the OTA, G and the passive integrator extracted, the 128-code runs counted 17 bubbles at
ss_hot and 2 at tt (-0.6 of full scale). Saving the comparators, G's outputs and the ladder taps
showed decisions wrong by up to 200 mV of overdrive, so these were not marginal decisions.

The strobe came 0.7 ns after p1 fell. Each p1 boost circuit turns off by pulling its gate down
while its input device still joins the boost capacitor's bottom plate to the switched node, so
the node is dragged down for a few nanoseconds. The nodes hit hardest are G's outputs (the Cf
sampling switches) and the ladder centre T3, which feeds VLC to the trim array's four boost
circuits. At the strobe G's outputs had fallen by 350 mV in common mode and T3 by 300 mV, the
lower taps with it. The signal and reference pairs of each comparator then sat far apart in
common mode, which scales their thresholds (as in the comparator threshold bench), and both were
still moving through the decision. A boost circuit alone, driving 100 fF through 3 kohm, dipped
its input from 1.1 V to 0.77 V at turn-off.

The strobe now has its own RC delay from the p2 region, 12 to 15 ns after p1 falls, and p2
follows it by about 3.5 ns, so p2 is about 12 ns shorter. Over the first 4 us at ss_hot, with
the same loose error control in both runs, the decisions of comparators 3 to 5 that disagreed with
G's output and the taps at the strobe fell from 14 of 42 to 3, and at the wake deck's error control
to 1, at 2 mV from its threshold. The 128-code runs at +0.37 of full scale then counted no bubble
at any of the four corners.

Turning the boost circuits off in order (the capacitor's input side first) would remove the
disturbance at its source, but it changes every drawn boost circuit.

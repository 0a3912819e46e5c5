OTA offset dominated by the folding sources
===========================================

Over the ten mismatch samples of the offset bench at tt the OTA had a sigma of 2.53 mV and a
3-sigma figure of 8.5 mV, against a budget of 4 mV. A fit of the offset to the threshold
differences of each matched pair showed that it follows them with the ratio gm/gm_input, and
that the folding sources gave 1.79 mV of it, the input pair 1.53 mV and the NMOS sinks
0.50 mV. The folding sources had only 35 um^2 each, and at L = 0.5 um they fall in the
PMOS model bins with the larger mismatch coefficient.

The folding sources are now 200/1 um, the input pair 140/1.2 um and the sinks 40/2 um, with
every mirror reference moved to the same L. The cascode branches carry 52 uA instead of
73 uA and the tail 240 uA instead of 200 uA, which lowers gm of the folding sources against
gm of the input pair and keeps the supply at 405 uA at tt. The 3-sigma figure is 3.0 mV at
tt and at most 3.06 mV over the four corners.

The folding sources were kept at 200/1 um because their gates load the CMFB control node and
IB, which only the 20 uA bias sink discharges after power-down. With these sizes both nodes
settle to 2 mV within 405 ns of PD falling at tt and ss_cold, against 185 ns before.

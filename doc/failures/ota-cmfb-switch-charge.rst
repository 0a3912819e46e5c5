CMFB control node drained by bootstrap switches
===============================================

The first CMFB drove the NMOS sinks, so its control node sat near 0.7 V (0.75 V at
ss_cold), and every switch on it was a bootstrap_switch. A bootstrap switch takes the charge
of its boost capacitor from its IN side on each turn-on, about 150 fC at that level, and the
control node is only capacitors. In the settling bench the output common mode rose from
0.90 V to 1.08 V within one p1 and p2 at tt, and it would have kept walking toward the rail.

The CMFB now drives the gates of the folding sources. That node sits at a PMOS gate level,
0.35 V at ss_cold and below 1 V at ff_hot, which a minimum transmission gate passes at every
corner, so the control node needs no bootstrap. The sinks take a fixed bias from VBN, and
the capacitor sampling reference is IB. The output common mode at the end of the settling
bench is 0.898 V at tt.

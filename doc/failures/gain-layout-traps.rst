Gain stage layout traps in Magic
================================

The first build of layout/gain_stage.tcl shorted VDD, VSS, IB, PD and PDB in one net, and the
sign-off LVS reported the ports as shorted through the substrate. Two faults in the script did it.
Device heights were computed as w/2 with integer widths (w = 1, 3, 7, 9), which Tcl divides
as integers, so the gate vias of the W = 1 um switches landed on both source and drain. Metal
painted over a contact that is already drawn also breaks the contact in Magic, so bars drawn
after their vias lost them.

The next build passed LVS but failed DRC with 69 metal1 areas under 0.083 um2 (met1.6). They
were the generator's gate contact pads that carry no via of ours, each 0.29 x 0.23 um.

1. Every height is computed with w/2.0.
2. The via cuts are collected and painted last, after all metal.
3. Both gate contact rows of every device are joined by a metal1 bar and widened by 0.1 um
   outwards, which also ties the fingers' gates at both ends.

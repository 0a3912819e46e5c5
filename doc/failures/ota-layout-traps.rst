OTA layout traps in LVS and DRC
===============================

The first build of layout/ota.tcl failed LVS on the sinks alone: netgen found XMSP and XMSN
at W = 20 um in the layout against 40 um in the schematic. The sink row was drawn as ABBA,
where each letter is a pair of fingers that share a drain, so each half got four fingers of
5 um instead of eight.

With the sinks mended, DRC failed in both decks on three kinds of shape. KLayout counted 59
metal1 areas under 0.083 um2 (m1.6), which were the generator's unused gate contacts of the
short devices (0.29 x 0.23 um at L = 0.15 um, 0.31 x 0.23 um at L = 0.35 um). It also found 3
via1 enclosures under 0.085 um (via.5a), one in each boost circuit, on the top gate contact of
XMIN. That device has nf = 2 at L = 0.15 um, so its finger pitch is 0.475 um, and the
generator rounds the fingers away from the device centre to the 5 nm grid while the script
placed its vias on the exact pitch. Magic and KLayout also flagged 7 metal3 areas under
0.24 um2 (m3.6), the metal3 landing between via3 and via2 on the top plate of every MIM.

1. The sink row is ABBAABBA with a dummy at each end, 18 fingers of 5 um, so each half has
   eight fingers and W = 40 um.
2. A device with one gate net and L under 0.45 um gets a 0.34 x 0.26 um metal1 pad on each
   unused gate contact.
3. Every via1 pad on metal1 is 10 nm wider than the rule (0.34 um across gate contacts,
   0.28 um across diffusion stripes), which covers the rounding.
4. The metal3 landing of the top-plate via stack is 0.6 x 0.6 um.

The layout then passed DRC in Magic and KLayout with no error, and LVS matched.

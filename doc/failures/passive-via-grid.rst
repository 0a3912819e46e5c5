Missing via cuts in the passive integrator's layout
===================================================

The first match of the passive integrator failed with 149 nfet_01v8 in the layout against 143 in
the schematic and 3 more cap_mim_m3_1, and 14 more nets. The second finger of every boost
circuit's input switch had a floating gate, and two holding-capacitor units and one Cs2 had
floating top plates.

Every via whose centre fell halfway between two 5 nm grid points (a finger at 0.2375 um from a
device centre, or a tab at a quarter of 21.53 um) was written with no cut, because the rounded
contact was 5 nm under the 0.26 um that one cut needs. The trim array and the OTA had drawn the same
devices at other offsets, where the rounding went the other way.

1. The via procedures put the centre on the 5 nm grid before drawing.
2. The cut layers are painted after all metal, so that no later metal can break a contact.

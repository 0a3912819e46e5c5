Trim centre and steps on the extracted integrator
=================================================

On the extracted passive integrator the trim bench gave best codes of 2 (tt), 4 (ss_cold),
5 (ss_hot) and 2 (ff_hot), and one of eight mismatch samples at tt needed code 0, below the
spare code at the bottom of the range. The pole steps were 0.0036 to 0.0103, so the step from
code 3 to 4 alone allowed a half-step error of 0.005.

The far plates (T0P to T2N) carried 15 to 25 fF of wiring each: spines that crossed the spine
field, stubs that ran for 27 um beside the gate and VLC stubs of their switches, and channel
tracks 0.6 um from the plate A tracks and from each other. Magic couples wires up to 8 um
apart, past any wire between them, so VSS tracks between the T tracks did not help. With
9.2 fF units and shunts this load was as large as the shunt. It shrank bit 0 most, and T2P
had 11 fF to plate A, which made bit 2 too large.

1. Each unit now stands right over or under its shunt, and a metal4 line from the unit's bottom
   plate crosses the shunt's top plate to the bit's track. The T tracks run in channels that
   face only VSS plates, 3 um apart, and plate A and plate N have a channel of their own.
2. The T spines stand east of the device column, 9 um apart between bits, and every plate
   switch leaves on its east contact, so no other stub runs beside a T stub.
3. The unit is 20 fF (3 um) and the shunts 53, 57 and 59 fF for bits 0, 1 and 2, so that the
   wiring is a small part of each far plate's load. Bit 0 has the smallest shunt, because its
   one unit carries the most wiring.
4. The base capacitor went from 94 to 28 fF (3.62 um), which puts the tt crossing at code 2.8.

The extracted steps at tt are now 0.0058 to 0.0067 (0.043 over the seven), and the best codes
are 3 (tt), 4 (ss_cold), 6 (ss_hot) and 3 (ff_hot), with 2 to 3 over the eight samples at tt.
The trim array is 197 um wide instead of 109 um.

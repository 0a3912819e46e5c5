Uneven trim steps
=================

The first trim array had one capacitor per bit (4.6, 9.2 and 18.4 fF per side) with one set of
plate switches each. The trim bench at tt gave poles of 0.9801, 0.9853, 0.9916, 0.9954, 1.0047,
1.0094, 1.0157 and 1.0205 for codes 0 to 7. The step from code 3 to code 4 was 0.0093, against
about 0.005 elsewhere, and the design centre fell right in that step, so the best code left a pole
error of 0.0046 against the 0.005 limit.

A deselected capacitor floats, and its far plate still has the switches' junctions to ground, so it
keeps a part Cu Cp / (Cu + Cp) of its weight. With the same switches on every bit, that part is a
larger share of the small bits, and the binary weights are lost.

Every bit is now built from 4.6 fF unit cells, each with its own plate switches (one unit for bit 0,
two for bit 1, four for bit 2), so the parasitics scale with the weight. The steps at tt became
0.0036 to 0.0068, and the best code's error 0.0024. The base capacitor was then moved so that the
centre lies between codes 3 and 4.

Gain stage bias loop at 16:1 with one XMBA finger
=================================================

With XMBA at one 7 um finger, XMBB at 112/0.25 um and 8 bias units (16:1), the loop's share of G's
sigma fell to 0.91 % and the whole to 1.19 % (gain_mismatch, tt, schematic). G then spread by
2.06 % either side of its middle over the eight corners (gain_loop, schematic), against 1.49 %,
with ss, 1.98 V, -40 C highest at 9.520 and ff, 1.62 V, 125 C lowest at 9.135. At 8:1 (56/0.25 um,
6 units) it was 1.91 % with 1.52 % of sigma.

G at ss, 125 C had been 1.8 % above ss, -40 C, which kept the cold corners under ff_hot. At 16:1
the difference went to -0.2 %. We take it that the larger drop on the bias resistor weighs the
loop's systematic offsets less, among them the drain-voltage effect of XMBB at L = 0.25 um, whose
drain moves with temperature. A different cascode gate (XMBE at L = 2 or 5 um, XMPE at 1.5 or
6 um wide) or cascode width (XMBC at 14 or 56 um) moved G's level by up to 1.2 %, which agrees,
but the spread only between 1.94 and 2.22 %, and the terms were not separated further. An input pair of 45 or 63 um changed nothing (2.07 and
2.09 %).

1. XMBA has two fingers of 7 um and XMBB 32 fingers (224/0.25 um). Each XMBA finger runs at about
   0.6 of an input finger's current density, hot G is 0.7 % above cold at ss again, and the spread
   is 1.62 % (gain_loop, schematic), with 1.02 % of sigma.

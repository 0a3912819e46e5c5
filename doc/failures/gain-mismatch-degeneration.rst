Gain stage degeneration and bias current against mismatch
=========================================================

Two other ways to lower G's spread under mismatch were tried on the 16:1 loop with one XMBA finger
(gain_mismatch, tt, and gain_loop at the eight corners, both schematic). More degeneration lowers
the weight of every current error on G. At 2 units (two strings of four) and 21-unit load halves
the sigma was 0.98 % but the spread over the corners 2.51 % either side of the middle, and at 2.5
units with 24-unit halves 0.83 % and 2.91 %. A lower loop current eases the corners: with 10 bias
units and 20-unit halves the spread was 1.50 % at 167 uA, but the sigma 1.43 %, and with 12 units
and 21-unit halves 1.44 % and 1.65 % at 139 uA.

Both trade the same thing. A larger gm*Rs lowers G's weight on gm, but the load resistor grows
against the output resistance of the PMOS loads and the input pair, which falls at 1.62 V and
125 C. A lower current raises that output resistance, but lowers gm*Rs and with it the degeneration.

1. Degeneration stays at 1.5 units, the load halves at 18 units and the current at 203 uA. The
   loop itself was made to match better (notes "Gain stage gain spread under mismatch" and "Gain
   stage bias loop at 16:1 with one XMBA finger").

Gain stage bias loop at L = 0.5 um
==================================

The first try on G's spread under mismatch kept the 4:1 loop and made XMBA and XMBB longer, 14/0.5
and 56/0.5 um, so that XMBA's gate area grew four times at the same W/L. The loop's share of G's
sigma fell from 2.2 to 0.79 % (gain_mismatch, tt, schematic), but over the eight corners
(gain_loop, schematic) G spread by 2.36 % either side of its middle against 1.49 %, and it rose by
3.6 % at tt with the loop current, 227 uA against 203 uA. At 7/0.5 and 10.5/0.5 um for XMBA the
spread was 2.78 and 2.53 %, with L = 0.35 um 2.00 to 2.42 %, and at 8:1 and L = 0.5 um with 7 bias
units 2.01 %.

The longer loop devices no longer track the input pair at L = 0.25 um over temperature. G at the
cold corners rose against the hot ones. At ss it was 1.1 % higher at -40 C than at 125 C, where the
4:1 loop at L = 0.25 um had it 1.8 % lower.

1. XMBA and XMBB stay at L = 0.25 um like the input pair, and the ratio was raised instead (note
   "Gain stage gain spread under mismatch").

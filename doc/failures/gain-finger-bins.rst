Gain stage gain low at ss_hot after fingering
=============================================

Drawing G's wide devices as fingers moved several of them into other model bins. The constant-gm
pair was the largest change: XMBB (W = 12 um in one finger) had sat in the bin for W of 7 um and
more, while XMBA (W = 3 um) sat in the 3 to 5 um bin, so their 4:1 ratio was not a true one.
With XMBB as four 3 um fingers, the loop current fell from 244 to 218 uA at tt. The fixed loads
(7.75 um fingers instead of one 93 um device) and the tails (7.4 um fingers) moved bins too. On
the schematic, gain_loop then gave G = 9.30 (tt), 9.21 (ss_cold), 8.72 (ss_hot) and 9.16
(ff_hot), below the 8.742 limit at ss_hot.

Cutting the bias string to 11 units restored the current but only brought ss_hot to 8.74,
because that corner's deficit comes from the output resistance at 1.62 V and 125 C, so the
current was left as it is.

1. Each half of the load string went from 28 to 29 units (XRLP29, XRLN29).
2. On the schematic G became 9.55 (tt), 9.47 (ss_cold), 8.95 (ss_hot) and 9.41 (ff_hot), a
   spread of 6.6 % centred on 9.25.

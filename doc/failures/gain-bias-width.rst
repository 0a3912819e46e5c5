Gain stage bias devices wider than an input finger
==================================================

With the input pair at 108/0.5 (9 um fingers) and the fixed loads at L = 3 um, XMBA and XMBB were
widened to move gm*Rs. At W = 16 um for XMBA (64 um for XMBB), gain_loop on the schematic gave 10.75
at ss_cold and 10.98 at ss_cold_high, a spread of 5.2 % against 3.9 % at W = 12 um, and at W = 20 um
11.09 and 11.38, 7.0 %. At W = 24 um and L = 1 um it reached 8.7 %.

A wider XMBA runs further into weak inversion than the input pair, and at -40 C its gm at the same
bias resistor grew most: 74 uS at W = 12 um against 90 uS at W = 16 um at ss_cold, and 75 uS for
both at ss_hot. G at the cold corners rose with it.

1. XMBA carries about one input finger's current at W = 7 um, the narrowest width of the fingers'
   model bin, and XMBB four such fingers. W = 8 and 12 um gave 0.07 and 0.3 % more spread
   (gain_loop, schematic with the fingers as the extraction has them).

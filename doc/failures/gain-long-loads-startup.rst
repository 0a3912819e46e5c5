Gain stage loads lengthened past the start-up time
==================================================

The first attempt on G's spread made the PMOS loads long, to raise their output resistance at
1.62 V. The fixed loads went to L = 3 um with XMPA, XMPB and XMPC (193/3 against 12/3 for XMPB),
carrying about 87 % of the tail, the controlled loads to 8/1, and the input pair with XMBA and XMBB to
L = 0.5 um (W = 108 um for the pair). gain_loop on the schematic gave 9.91 to 10.72, 3.9 % either
side of the middle, but gain_startup on the schematic gave 1,041 ns at tt and 1,163 ns at ss_cold,
against at most 780 ns. With L = 4 um and twice the loop current the spread was 3.7 % and the
start-up still 1,095 ns at ss_cold.

NK then carried three times the gate area of the first circuit and was driven by the same 4 uA
diode, and the bias loop settles with the time constant of NK. The longer input pair did not pay
either: with the cascode and the 1.5-unit degeneration, and the loads still at L = 3 um, the pair
at L = 0.25 um spread by 2.1 % and at L = 0.5 um by 2.2 % (gain_loop, schematic).

1. The loads stayed at L = 2 um, the input pair at 54/0.25.
2. The bias loop runs at three times the current, so that gm of XMPB at NK is about three times
   larger (10 uA at tt).
3. gain_startup on the extraction gives 291 to 443 ns over the eight corners, against 396 to 598 ns
   before.

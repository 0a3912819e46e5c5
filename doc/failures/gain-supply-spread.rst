Gain stage gain over supply, temperature and passives
=====================================================

G missed its row at the ff, 1.62 V, 125 C crossing with 8.707 (gain_loop, extracted) and stood at
9.815 at ss, 1.98 V, -40 C, 0.4 % under the maximum. On the schematic it spread from 8.70 to 9.90,
6.4 % either side of 9.30, which would need about six trim steps.

The operating points at the eight corners (gain_loop, schematic) split the loss from the ideal
ratio into three parts. The output conductance of the PMOS loads took 5.2 % of the load resistance
at ss_cold_high and 17 % at ff_hot_low, where the loads have 0.52 V across them, and the controlled
loads at L = 0.75 um carried two thirds of it. The input pair's own output conductance, degenerated,
took 19 to 23.5 %. Both grow with the current per unit of gm, so with temperature. gm*Rs went from
4.56 to 5.31, and the drain of XMBB, which sat on NK and so followed VDD, made it 4.66 at ss_cold
against 5.17 at ss_cold_high.

1. XMBC cascodes XMBB, its gate at 0.85 to 0.95 V from XMPE and XMBE. From 1.62 to 1.98 V at ss
   and -40 C, G now rises by 1.4 % instead of 5.3 % (gain_loop, schematic with the fingers as the
   extraction has them).
2. The degeneration went from 3 units to 1.5 (two strings of three) and each load half from 29
   units to 18. gm*Rs is about 2, so G follows gm more, but the two output conductances weigh less.
3. The bias loop runs at three times the current (4 bias units, XMBA at W = 7 um, XMPA and XMPB at
   24/2), so that NK settles in time (note "Gain stage loads lengthened past the start-up time").
4. The fixed loads carry four fifths of the tail (126.6/2), and the controlled loads (8/1) mirror
   the CMFB diode (8/1) one to one, with XMCT at 14/1 and the CMFB pair at 8/0.5. The output
   common-mode error went from 14.3 to 41.1 mV to -8.0 to 3.6 mV (gain_loop, extracted, eight
   corners).
5. XMTP and XMTN went from 37 to 37.75 um to centre G.
6. On the extraction G is 9.111 (ss_cold) to 9.430 (ff_hot) over the eight corners, 1.7 % either
   side of 9.27, at 203 uA at tt against 218 uA before.

Comparator memory through its output latch
==========================================

The decision bench strobes +2, -2 and +2 mV about the measured flip point. After the tails were
fixed, Q stayed high through the -2 mV strobe, so no decision was found at any corner. The NAND
latch hung directly on AX and AY. The losing node also drove the on NMOS of the low output, so
it carried more gate charge, and the side that won the last decision won again. The memory was
more than 2 mV.

AX and AY now drive a pair of equal inverters, which are in the same state before every
decision, and a NOR latch sits behind them. The +2 mV decision then follows the -2 mV one at
every corner, in 1.86 ns at tt and 2.25 ns at ss_cold.

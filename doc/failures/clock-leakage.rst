Clock generator leakage under power-down
========================================

The first clock generator drew 15.3 uA from VDD under PD at ff_hot with CLK
running, against 1 uA planned for the gated clock input. Stopping CLK changed
almost nothing (14.9 uA), so the current was static leakage, not switching.

Under PD the P1, P2, P1E, P2E and STB outputs sit low, which leaves the PMOS
devices of their final buffers off with the whole supply across them, about
50 um of width in all. At ff and 125 C a pfet_01v8 at L = 0.15 um leaks about
0.2 uA per um of width. At L = 0.2 um the same device leaks about 1 nA per um.

Every PMOS in the clock generator now has L = 0.2 um, with the final buffers
widened from 10 um to 14 um to keep the output edges under 1 ns at tt. The
current under PD at ff_hot fell to 0.32 uA. The bootstrap switch got the same
fix on the PMOS that connects the boost capacitor to the gate, which is off
with VDD across it while the switch is open.

PMOS cascode out of saturation at ss_hot
========================================

With an output at 1.1 V the PMOS cascode had a Vds - Vdsat of -39 mV at ss_hot, while the
folding source below it had 137 mV. The cascode bias was a PMOS diode at the cascode density
on top of a 30 kohm res_high_po, so the folding sources got the resistor drop. That drop
rises with temperature (0.27 V at ss_cold, 0.35 V at ss_hot) faster than their Vdsat
(0.15 V to 0.21 V), and at 1.62 V it took the headroom the cascode needed.

Replacing the resistor with a PMOS diode of low density made it worse (-99 mV for a 0.6/1 um
diode), because that gate voltage rises with temperature too. The bias diode now runs at half
the cascode density on a 29 kohm resistor. Its gate sits below the cascode gate by an amount
that grows with temperature, which cancels most of the resistor's rise. The cascodes are wider
(40 um) and carry 52 uA, which lowers their Vdsat. The worst margin over outputs at 0.7, 0.9
and 1.1 V is now 72 mV at ss_hot, 115 mV at ss_cold and 64 mV at ff_hot.

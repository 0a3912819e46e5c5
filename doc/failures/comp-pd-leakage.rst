Quantizer leakage under power-down
==================================

Under PD the quantizer drew 4.23 uA at ff_hot, measured in a transient after a few decisions.
At 1.98 V and 125 C an off pfet_01v8 of L = 0.15 um leaks about 206 nA/um, while one of
L = 0.25 um leaks 0.05 nA/um. The nfet_01v8 leaks only 0.2 nA/um at L = 0.15 um. The latches
keep their state under PD, so one PMOS of every latch and output inverter was off with the
whole supply across it.

Every PMOS that can be off under PD (latch, regeneration buffers, output inverters, tail bias)
now has L of at least 0.25 um. The tail current sources have VBT at VSS and the strobe switch
off in series. The quantizer draws 0.011 uA at ff_hot under PD.

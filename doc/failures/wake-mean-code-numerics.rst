Mean code moving with the integrator's error control
====================================================

With the whole circuit converting at every corner, the 128-code mean at tt and +0.37 of full scale
still depends on how ngspice integrates. The same netlist gave a mean error of 0.05 % with
trapezoidal integration (xmu 0.4, trtol 7), 1.96 % with Gear and 1.51 % with trapezoidal
integration at trtol 2, which is the setting the wake deck needs for the sequencer at ff_hot. The
other corners gave 0.17 to 0.84 % in the same run.

A mean over 128 codes is fixed by the charge that the first integrator takes each cycle, so an
error of 1.5 % of full scale is 12 mV at the input, or about 34 fC a cycle on 2.8 pF. That is the
order of the local truncation error allowed on the integrating capacitors, which carry several pC
of common-mode charge, at reltol 1e-3. The loop also wanders chaotically, so a small change of
numerics changes y1 at the ends of the window, and the window term (y1 at the end - y1 at the start)
/ (a x 128) moves with it.

The row is open. The next attempt is a tighter reltol on the wake deck, which will cost run time
that the deck does not have yet, and a check of the same run with a smaller step limit to tell the
numerical part from the window term.

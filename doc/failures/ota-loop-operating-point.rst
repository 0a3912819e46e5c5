Operating point of the loop bench with the second integrator on y1
==================================================================

Once the loop bench carried the first integrator's own switches, DAC and boost circuits, and the
extracted passive integrator on y1 in each phase, its operating point took 13.5 s at tt and a
corner took 46 CPU-seconds instead of 3 (ota_loop, tt, extracted OTA and passive integrator).
Every ac analysis solves the operating point again, and each solve failed plain Newton and
dynamic gmin stepping and only converged by true gmin stepping. At ss_hot and ff_hot the
operating point failed altogether, and ngspice fell back to a transient operating point that
ran for minutes before it failed too.

Taking the circuit apart at ss_hot showed the p2 copy's passive integrator as the cause. It
converged with code 0 on the DAC and failed with code 4, so the nodes that only off switches
hold (the deselected trim plates and the parked DAC-B plates) were left without a usable DC
path, with no fault in the circuit itself.

1. Skipping gmin stepping for source stepping (gminsteps=0) gave the same point in 2 s at tt
   instead of 13.5 s, but the operating point of the first ac analysis then failed at tt and
   ss_cold. This was dropped.
2. The common-mode servo that stands for the switched-capacitor CMFB at DC was given a wider
   linear range at the same slope (10 uA tanh(100 x) and 100 uA tanh(10 x) into 10 Mohm, in
   place of 1 uA tanh(1000 x)). Each converged fast at some corners and failed at another (the
   first at ff_hot, the second at ss_hot). This was dropped, and the servo is as before.
3. The deck now sets rshunt to 1 Tohm, which gives every node a DC path that is 30 times the
   impedance of 50 fF at 100 Hz. The operating point converges at all four corners with the
   same values as before to 0.1 uV on the outputs.
4. The replicas' gm is read after the first ac analysis, which saves the separate operating
   point. A corner now takes 17 to 36 CPU-seconds (tt 36, ss_cold 30, ss_hot 35, ff_hot 17),
   against 2.2 to 2.9 with the old load.

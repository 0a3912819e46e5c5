Loop polarity of the first integrator
=====================================

The first whole-circuit run at tt converged to the wrong rail: with +0.6 of full scale at the
input the mean code was -0.98, and with -0.6 it was +0.89. The loop had positive feedback.

The cause was the sign of the first integrator. The unit capacitors' top plates sit at VREFP in
p1 and join the summing node in p2, so in p2 the node receives Cs (VIN - VDAC) per unit and the
output that closes Ci around it moves by +(Cs/Ci)(VIN - VDAC). That output is the OTA's
opposite-sign output, so the OTA's own OUTP - OUTN was -a (u - v), and the passive integrator
sampled it with the wrong sign.

The OTA's outputs are now taken crossed inside the active integrator: its OUTN is the port Y1P
and Ci of each side closes on that port. The feedback around the OTA is unchanged and Y1P - Y1N
is +a (u - v).

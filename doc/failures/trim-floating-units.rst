Trim steps shrunk by floating units
===================================

The first trim array used 1.37 um units (4.6 fF), below the 2 um that the kit's generator draws,
with a boost circuit for every unit. The trim bench gave pole steps of 0.0036 to 0.0068 at tt, about
0.035 over the seven steps, and ss_hot already needed code 7, so the extracted plate A (without its
10 fF wire estimate) would have left the best code at the end of the range.

A deselected unit floats, and its far plate still has the switch junctions to ground, so it keeps
Cu Cp / (Cu + Cp) of its value and the step is only Cu^2 / (Cu + Cp). With a unit this small the
junctions are a large part of Cp, so the step was both small and uneven.

1. Every unit is now a 2 um capacitor (9.2 fF) whose far plate also carries a matched 2 um shunt
   to VSS. The step is Cu^2 / (Cu + Cs + Cp), about 4.5 fF on the schematic, and Cp moves it
   only a little. The units of one bit share one NMOS and one PMOS plate switch whose width is
   0.42 um times the bit's weight. The far plate keeps a DC path through the off switches.
2. The base capacitor went from 8.87 to 8.13 um (163 to 137 fF), which puts tt at code 2, low in
   the range, because G is highest at tt (9.42) and lowest at ss_hot (8.80).
3. Switches that share an input and a phase now share one boost circuit, which took the trim
   array from 16 boost circuits to 4.

On the schematic the best codes are now 2 (tt and ss_cold), 4 (ss_hot) and 3 (ff_hot), with pole
steps of 0.0057 to 0.0070, and 1 to 3 over eight mismatch samples at tt.

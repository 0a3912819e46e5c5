Gain stage output common mode
=============================

G's output common mode sat 72 mV below T3 at ss_cold and 47 mV above it at ff_hot. The CMFB
has a diode-loaded pair, so the error is what the pair needs to steer the current that the
controlled loads must add. Three things set it.

The tail diode was 2 um wide against 30 um tails, in another model bin, so the tail-to-loop
current ratio moved from 15.7 to 18.2 over corners. The diode is now 7 um wide and is fed
with 3.5 times the loop current, and the ratio stays within 14.2 to 14.7. The fixed loads
were then sized so that the CMFB pair is balanced at tt.

At ss the reference side of the pair has its drain at PB (0.31 V at ss_cold) with its
source at 0.27 V, so it runs in triode while the sense side had its drain at VDD. With the
tail fix and twice the CMFB current, ss_cold still gave -53 mV. The sense side now has a
diode matching the CMFB diode, and the error fell to -24 mV.

The remaining error falls with the CMFB gain (the pair gm times the load mirror ratio). With
twice the CMFB current and 1 um loads the phase margin fell to 33 degrees at tt. Shorter
CMFB diode and controlled loads (L = 0.75 um) and a short pair (L = 0.5 um) moved the PB pole
up. The error is now 2.2, -10.1, -4.1 and 10.6 mV (tt, ss_cold, ss_hot, ff_hot) with a phase
margin of 57.7, 85.1, 72.7 and 53.5 degrees.

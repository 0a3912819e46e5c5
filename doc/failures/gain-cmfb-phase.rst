Gain stage CMFB phase margin
============================

With the controlled half of the loads at W = 40 um, L = 1 um and a 5:1 mirror from the CMFB
diode, the common-mode loop crossed at 89 MHz with 7 degrees of phase margin at tt. The gates of
the controlled loads put about 0.8 pF on the diode node, whose pole sat near the crossover.

The controlled loads were cut to W = 16 um (2:1 from an 8 um diode) and the CMFB pair to
W = 4 um, L = 1 um. The crossover fell to 46 MHz and the margin rose to 56 degrees at tt
(52 at ff_hot). The price is a lower CM loop gain, so the output common mode now sits
72 mV below VCMREF at ss_cold and 47 mV above it at ff_hot.

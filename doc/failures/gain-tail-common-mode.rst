Gain stage output common mode after the longer tails
====================================================

With XMBN, XMTP, XMTN and XMCT at L = 2 um, the output common-mode error on the extraction
(gain_loop) went to -14.0 mV at ss_cold and -12.6 mV at ss_passives_low, against -4.1 and +3.6 mV
with L = 1 um, and to -14.0 to 0.7 mV over the eight corners against -8.0 to 3.6 mV.

The fixed loads carry about four fifths of the tail, and the controlled loads, which get half of
XMCT's current when the CMFB pair is balanced, the rest. At ss_cold the tail carried 47.7 uA
against 38.8 uA in a fixed load and 8.55 uA, half of XMCT's 17.1 uA, 47.35 uA together
(gain_loop, extracted, operating point). The ratio of tail to fixed load had risen by 0.8 % at
ss_cold and 0.3 % at tt, and the CMFB pair could only make up the difference with an offset. The
mirror from XMBN, whose drain sits at 0.76 V, to the tails at 0.47 V changed with their length,
and we did not separate the cause further.

1. The fixed loads' fingers went from 10.55 to 10.6 um, which gave -9.6 to 3.7 mV, and then to
   10.625 um (127.5 um in all), which gives -6.7 mV at ss_cold to 5.6 mV at ff_hot (gain_loop,
   extracted, eight corners). G moved by 0.05 % at tt.

Gain stage common-mode loop broken at the BSIM gm
=================================================

The first version of the broken loop in gain_loop took the gm of its cancelling and test sources
from the BSIM gm that ngspice reports for one replica of XMLP1, as ``ota_loop.sp`` does for the
OTA. On the first circuit's schematic at tt, T at 1 kHz read 42.3 dB, while voltage injection at PB
in the same deck gave 37.6 dB. On the extraction at ss_cold_high the phase of T turned through
+180 deg near 0.4 MHz and the margin read 421 deg.

The kit's pfet has source and drain resistance outside the BSIM core, so the terminal
transconductance is lower than the BSIM gm: 235.6 against 236.9 uS for XMLP1 at tt (schematic,
from two replicas 1 mV apart). The 0.54 % left a positive loop of 0.0054 T closed, and with T near
76 the reading was T/(1 - 0.0054 T), 4.7 dB high. On the extraction the outputs also couple 11 and
10 fF into NK, and with the CMFB loop broken that path peaked T near 1 MHz, which the excess gain
turned into a phase turn at ss_cold_high. ``ota_loop.sp`` takes its gm in the same way, and was
not checked for this.

1. The gm comes from the difference of the currents of two replicas whose gates sit 1 mV above
   and below PB. T at 1 kHz became 37.58 dB in gain_loop and in the double-injection deck (tt,
   schematic), and the extracted margin at ss_cold_high 61.5 deg.
2. The phase is wrapped into -180 to +180 deg before the margin is read.
3. The loads' gate-to-drain transcapacitance (-cdg, about 14 fF) is cancelled and injected with
   the gm. The broken loop then matched double injection on the schematic to 0.2 deg at all eight
   corners, where it had read 0.7 to 1.0 deg high.

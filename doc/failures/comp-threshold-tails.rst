Comparator threshold with a common-mode gap
===========================================

With a 100 mV gap between the signal pair (1.15 V) and the reference pair (1.05 V), the +4/7
comparator was off by 3.3 mV at ss_hot and 46.7 mV at ff_hot, and found no decision at tt. Each
pair sits 0.1 V off balance at the threshold, so its two contributions cancel only while both
tails deliver the same charge. The tails were STB switches in triode, and the pair with the
higher common mode (about 0.23 V higher) took more current.

A current source below each switch did not help (22.2 mV at tt, 24.2 mV at ss_hot). On the
strobe, the tail node dumped its precharge into the switch node at VSS, and the higher tail
dumped more. In the first 0.1 ns pair A carried 10.6 uA and pair B 5.4 uA. We moved the source
above the switch, so each tail node slews down at the source current, and made the input
devices small (W = 0.84 um, L = 0.3 um) so the pairs keep a high overdrive and stay nearly
linear 0.1 V off balance. The tails run at about 20 uA from a bias diode in the quantizer.

The error is now 2.7 mV at tt, 5.7 mV at ss_cold, 0.3 mV at ss_hot and 7.2 mV at ff_hot,
against 22.9 mV, with all seven comparators sharing the bias. The decision takes 1.9 to
2.3 ns, output buffers included.

Comparator offsets under mismatch
=================================

With the kit's mismatch on, the model's comparator bench found thresholds off by up to 43.5 mV
at tt and 46.5 mV at ss_hot for seed 1 (7.5, -22.5, -10.5, -16.5, -40.5, 43.5 and 16.5 mV for
D0 to D6 at tt, read to 1.5 mV). Without mismatch the seven comparators turn within 4 mV of each
other. The architecture asks that the thresholds referred to G's output stay within 10 % of
nominal, which is 11.4 mV at the +-2/7 thresholds and 22.9 mV at +-4/7, so this seed breaks that
rule by a factor of three to four.

The input devices are W = 0.84 um, L = 0.3 um, chosen so that each pair stays nearly linear
with 0.1 V between the signal and reference common modes (see the note on the comparator
threshold with a common-mode gap). Four such devices and the latch sit in each comparator's
offset.

The model at tt with these offsets gave 69.4 dB SNDR against the 70 dB of the specification,
and 74.6 dB with the offsets set to zero, so the offsets cost 5 dB. They also raise the peak at
the quantizer input from 1.02 to 1.15 of its full scale.

The four input devices are now W = 1.68 um, L = 0.6 um, four times the area at the same W/L, so
the overdrive and the pairs' linearity stay as they were. The same seed then gives at most
19.5 mV (14 % of a step at +-2/7), and the model 73.4 dB at tt. That is still
above the architecture's 10 % at one threshold, so the model's SNDR over many seeds
(`make model-seeds`) is what shows the cost of the offsets that remain. The threshold error with the
100 mV common-mode gap is 8.5 mV at ff_hot and 1.5 mV at ss_hot, and a decision takes 2.48 ns at
ss_hot, against 3 ns. The comparators' larger gates also load G a little more, and moved the tt
pole at code 3 from 1.0014 to 1.0021.

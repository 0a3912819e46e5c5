Comparator threshold with a common-mode gap
===========================================

With all four input devices on one tail, a 100 mV gap between the signal pair (1.15 V) and the
reference pair (1.05 V) kept the comparator from flipping anywhere within 10 mV of the +4/7
threshold (0.2286 V). The signal devices have more overdrive than the reference devices, so
they carry more weight, and the threshold shrinks with the gap.

The pairs were regrouped so that each signal input shares a tail with its own reference tap
(INP with REFP, INN with REFN). The threshold error is still large and uneven: 3.3 mV at ss_hot
and 46.7 mV at ff_hot, while the tt run found no decision at 2 mV past its own flip point.
With ideal sources at tt the flip lies between +30 and +40 mV. The two tails are switches in
triode, so the pair with the higher common mode takes more current and the cancellation is
lost. This is open.

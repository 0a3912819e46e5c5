Sequencer losing count in the whole circuit
===========================================

The first wake runs at ff_hot gave valid_us = 0.39 and a mean code of 0.065 for a +0.37 input, and
at ss_cold VALID rose 1.17 us after PD fell. VALID rose early, fell again and kept toggling, so the
128-code window started inside the reset. The sequencer's own bench passed at the same corners.

Saving the sequencer's flops in the whole circuit showed the counter going 0, 1, 2, 7, 0 at ss_cold
and never leaving 0 at ff_hot. Its logic is right (Icarus passes it), so the flops were missing or
racing their captures. Two things were found.

1. The time step. To keep a whole-circuit run near 10 minutes, the wake deck allows steps of up to
   10 ns (KLU, vntol 10 uV, abstol 100 pA). With trapezoidal integration the kit's flops lost their
   state at ff_hot. The sequencer's bench failed the same way once it was given these options, and
   passed again with a 0.5 ns step limit, with Gear integration, or with trapezoidal integration
   damped by xmu = 0.4. Saving the flops' nets in the whole circuit showed count_0 starting to fall
   at a clock edge and swinging back, with nets ringing above VDD, so the steps across the clock edge
   were too long for trapezoidal integration. Gear kept the counter right, but at tt it gave a mean
   error of 1.96 % at +0.37 and thermometer bubbles in up to 13 of the 128 codes, against 0.05 % and
   at most 2 bubbles with trapezoidal integration. The wake deck now keeps xmu = 0.4 and tightens the
   truncation-error limit to trtol = 2 (from 7), which counted right at ff_hot for about 40 % more
   time than before.
2. The clock edge. The flops took CLK straight from the pin, whose edge is 1 ns through 50 ohm, while
   the counter's path from Q back to D is short. The sequencer netlist now drives every flop through
   one clkbuf_4, as a clock tree would, which the generator inserts (``--clock-buffer``).

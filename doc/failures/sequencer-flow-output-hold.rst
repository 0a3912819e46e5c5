Hold buffers on the sequencer outputs
=====================================

The first flow run of the wake-up sequencer stopped in clock tree synthesis with RSZ-0060 (max
buffer count reached) after inserting 124 hold buffers on rst, with the hold slack still at
-17 ns. The constraints gave the outputs a minimum output delay of minus a fifth of the period,
which OpenSTA reads as the outside needing the data held 39 ns after the edge.

The analog core needs rst and VALID settled before the next edge and nothing after it, so the
minimum output delay is now 0. The flow then inserts no hold buffer, and the routed sequencer
has 0.16 ns of hold slack at the fast corner with the 5 % derate.

Gain stage gain spread under mismatch
=====================================

After G moved to the cascoded constant-gm loop with 1.5 units of degeneration, its gain spread
twice as much under mismatch as before. With 8 samples at tt on the extraction (gain_loop) it came
out at 8.879 to 9.842, sigma 3.33 % of the mean, and the trim search over the same seeds (trim,
tt, 8 samples) found best codes 0 to 5, so ``trim_best_code_mismatch`` missed at sample 7 with
code 0.

Moving each device's threshold by 1 mV in turn and scaling by its own sigma (gain_mismatch, tt,
schematic) put 2.41 % of one sigma on G, of which XMBA gave 1.97 % and XMBB 0.99 %. The loop ran
at 4:1 with 44 mV on the bias resistor, and one sigma of the offset between the two, 3.6 mV,
moved its current by about 8 %. XMPB gave 0.61 % and XMBN 0.47 %, and the resistors 0.4 %
all together. The pair's own offset gave 0.0003 %.

1. The loop went to 16:1: XMBB is 224/0.25 um in 32 fingers and the bias resistor 8 units, which
   doubles the drop to 87 mV at tt at the same 10.6 uA. XMBA has two fingers of 7 um. The loop's
   share fell to 0.65 % (gain_mismatch, tt, schematic).
2. XMBN, XMTP, XMTN and XMCT went from L = 1 um to 2 um. XMBN's share fell from 0.47 to 0.26 %.
3. The fixed loads' fingers went from 10.55 to 10.625 um (note "Gain stage output common mode
   after the longer tails").
4. The first-order sigma is 0.94 %. On the extraction, G with 8 samples at tt is 9.194 to 9.397,
   sigma 0.74 %, and the trim's best codes are 2 and 3 at every sample. Over the eight corners
   G is 9.086 to 9.377 (gain_loop, extracted), 1.57 % either side of 9.23, against 9.111 to 9.430
   before.

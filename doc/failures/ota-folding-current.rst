OTA cascode branches starved by mirror error
============================================

In the first cut the folding sources were mirrored from a plain PMOS diode on IB. The diode
sat at a source-drain voltage of 1.15 V and the folding sources at 0.36 V, so channel-length
modulation cut their current by about 14 %, while the tail came out above its ratio. At tt
each cascode branch carried 24 uA instead of 75 uA, which would have put the folding pole
and the output swing at risk at the corners.

The diode now has its own PMOS cascode, gated like the signal-path cascodes, so it works at
the drain voltage of the folding sources, and the tail and its reference use L = 1 um. The
cascode branches carry 61 uA at tt and 56 uA at ss_cold.

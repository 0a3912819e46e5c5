Gain stage cascode in triode at ss_cold
=======================================

The first gate bias for the cascode XMBC used XMBE at W = 0.42 um and L = 8 um. Its gate came out at
1.02 to 1.14 V, which put the drain of XMBB at 0.32 V at ss_cold against 0.35 V on NK, so XMBC had
0.034 V across it and ran in triode (gain_loop operating point, schematic). At L = 4 um the cascode
kept 0.086 V at ss_passives_low, the lowest NK of the eight corners.

NK sits at VDD less the source-gate voltage of XMPB, 0.33 to 0.37 V at 1.62 V and -40 C, because the
pfet's threshold is highest there. XMBB's drain has to stay below it by the cascode's saturation
voltage and above its own source by its own.

1. XMBE is 0.42/3. The gate sits at 0.85 to 0.95 V, XMBB's drain at 0.17 to 0.31 V, and NK is at
   least 0.15 V above it at every corner (schematic with the fingers as the extraction has them).

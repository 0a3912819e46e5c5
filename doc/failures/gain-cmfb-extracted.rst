Gain stage CMFB phase margin on the extracted layout
====================================================

The first extracted layout of G gave a common-mode loop phase margin of 40.5 degrees at tt and
37.0 degrees at ff_hot in gain_loop, against 51.5 and 48.9 on the schematic and a limit of 45.
The first layout had the centre tap CM taken from the right of the resistor array to the CMFB
pair on the left of the NMOS row, and the PB pull-up at the far right of the PMOS row, so CM
carried 19 fF of wiring and PB 33 fF. Removing the wiring capacitance of CM, PB, CD and CT alone
from the extracted netlist gave back 7 degrees at ff_hot.

1. The load strings were turned round so that both CM ends lie next to the CMFB pair, and XMPD3
   was moved beside the CMFB diode.
2. Lead capacitors XCCP and XCCN (cap_mim_m3_1, 6 x 6 um, about 80 fF) were placed between each
   output and CM. They cancel the pole of the centre tap.
3. The extracted margin became 52.6 degrees at tt and 49.4 at ff_hot. The differential bandwidth
   at tt fell from 20.6 MHz (schematic, without the capacitors) to 13.2 MHz (extracted).

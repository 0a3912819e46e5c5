Gain stage resistor unit the generator can't draw
=================================================

G's load, degeneration and bias resistors were res_high_po units of w = 1 um and l = 2 um. The
kit's Magic generator draws res_high_po only in its fixed widths (0.35, 0.69, 1.41, 2.85 and
5.73 um), and a w = 1 request comes out at w = 1.41 um with the length unchanged, so the layout
would not have matched the schematic.

Magic extracts a 1.41 um resistor as sky130_fd_pr__res_high_po_1p41 with its length only, and
the kit's model of that name is res_high_po at w = 1.41 um. A two-unit test cell showed that the
sign-off LVS matches it against sky130_fd_pr__res_high_po with w = 1.41 in the schematic.

1. Every resistor of G moved to w = 1.41 um, l = 3.26 um, which gives 1030 ohm at tt like the old
   unit (1030.5 ohm), so the bias current and G kept their values.
2. Load, degeneration and bias still share the one unit, so G remains a resistor ratio.

Trim step lost to the floating plates' wiring
=============================================

The first layout of the trim array matched its schematic, but the extracted step at codes 0 and 7
was 1.84 fF at ff_hot and 3.0 fF at ss, against 4.5 fF on the schematic. The floating plates
(T0P to T2N) ran on spines from the unit array down to plate switches at the bottom of a 500 um
column, past their twins on the next spine: T2N to T2P alone had 47 fF, and T2P 28 fF to VSS.

1. The plate switches are the first devices under the unit array, and the boost circuits and
   gates follow them, so the plates' spines are about 80 um long.
2. The plates' spines stand 2 um from their neighbours instead of 0.6 um, and the plate A spines
   of the two sides are no longer neighbours.
3. The unit pitch grew from 4.6 to 5.2 um and the row pitch from 7.2 to 9.0 um, so that every via
   pad keeps 1.34 um from a capacitor's bottom plate.

The extracted step is now 4.6 fF at tt (3.8 at ff_hot, 5.5 at ss), 2.0 to 2.3 % of the extracted
Cf at code 7.

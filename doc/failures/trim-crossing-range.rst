Trim range at the crossings
===========================

At ff, 1.62 V and 125 C, a crossing that the specification's ranges allow, the trim search ended
at code 7 with the pole at 0.9939, 0.0061 from z = 1, while ss_cold_high (ss, 1.98 V, -40 C) took
code 1. Seven steps of about 0.0063 cannot hold the best code at 1 to 6 over that spread, and the
spread was G's: 8.707 at ff_hot_low against 9.815 at ss_cold_high, 12 % or about six steps of pole.

1. G was mended (note "Gain stage gain over supply, temperature and passives"). On the extraction
   its gain now spans 9.086 to 9.377 over the four corners and the four crossings, about two
   steps of pole.
2. The first mended G traded degeneration for supply rejection and doubled G's spread under
   mismatch (3.3 % sigma over the eight samples at tt). The trim search at tt then gave best codes
   0 to 5 over the samples, and our own row ``trim_best_code_mismatch`` missed at code 0. The bias
   loop's ratio went from 4:1 to 16:1 and its tail mirror to L = 2 um, which brought the sigma to
   0.74 % and the codes to 2 to 3 (note "Gain of G under mismatch").
3. The trim bench took the top level's wire estimates on GOP, GON and T3, which lowered the pole
   by about 0.0013 at every corner.
4. With the mended G the continuous crossing codes lay between 3.1 (ff_passives_high) and 6.4
   (ss_passives_low), so the range needed moving down by about 1.3 codes. The base capacitor went
   from 28 to 33 fF (3.62 to 3.96 um a side), about 5 fF or 1.2 codes of pole.

The trim search (``signoff sim``, extracted passive integrator and G, ``--samples 0`` at the
corners) now gives best codes 3 (tt), 4 (ss_cold), 3 (ss_hot) and 3 (ff_hot), and 3, 5, 5 and 2 at
ss_cold_high, ff_hot_low, ss_passives_low and ff_passives_high, with pole errors of at most 0.0025.

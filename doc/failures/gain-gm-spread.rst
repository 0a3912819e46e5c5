Gain stage G spread over corners on a fixed tail current
========================================================

The first gain stage ran its tails from the 10 uA bias sink, so gm of the input pair followed
temperature and process while the degeneration resistor did not. With 3 units of degeneration
and 46 load units G came out at 7.42 (ff_hot) to 8.23 (ss_cold), a spread of 10 %, against a
window of 6 % about 9.3. gm*Rs was only about 3, and raising it needed more than the current
budget.

The tails, the fixed part of the loads and the CMFB tail now come from a constant-gm loop
whose resistor is the same res_high_po unit as Rs and RL. The input pair runs at the current
density of the loop's diode, so gm*Rs holds over temperature and resistor corners. The body
effect and the PMOS output resistance were the next terms: with 1 um fixed loads G still fell
to 8.25 at ss_hot. Lengthening the fixed loads to 2 um brought G to 9.15 to 9.50 over the four
corners.

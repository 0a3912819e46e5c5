Global placement threads in the sequencer flow
==============================================

The sequencer flow took 165 CPU-seconds for about 50 cells, 144 of them in the first global
placement (the one that skips the pins), which ran for 24 s at 611 % on an 8-core machine. The
OpenROAD flow sets its thread count from the number of cores.

The flow configuration now sets NUM_CORES to 1 and the flow script runs with OMP_NUM_THREADS=1.
That placement then takes under a CPU-second, and the whole flow with the timing at both corners
about 80 CPU-seconds.

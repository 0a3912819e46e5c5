Mismatch draws of the model's block benches
===========================================

The first unit-capacitor and comparator runs with mismatch gave exactly the same draws for seeds
1001 and 2001. The configuration's header already carries `.option seed=1`, and ngspice keeps
the first seed it reads, so our own seed after the header was ignored. The mismatch decks now
take the header's lines without its seed, then set the kit's switch and our seed. Each seed
of the set draws its own streams (1000 times the seed plus 1 for the comparators, 2 for the
units, 3 for G), and the log prints the first units and the offsets of each seed.

The comparator bench first ran with steps of up to 0.5 ns. Without mismatch its seven comparators
then decided at random over a 40 mV band, because the latch resolved on numerical error and not
on the input. At 0.05 ns they all turned within 4 mV of each other, and at 0.1 ns (the bench's
setting) the decisions are monotonic in the staircase.

A hand run of the same deck outside signoff gave other comparator offsets and another offset of
G for the same seed, while the capacitor draws were the same. signoff starts ngspice with its own
start-up file (`set ngbehavior=hsa` among others, found through SPICE_USERINIT_DIR). With
SPICE_USERINIT_DIR set to the spice folder of a signoff run, the hand run gave signoff's offsets,
so hand runs of these benches must set it.

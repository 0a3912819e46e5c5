OTA benches on the extracted layout
===================================

Two benches read the OTA in ways that only the schematic allows. The extracted netlist is
flat and renumbers its devices, so ota_loop's gm of XMPFP and headroom_ota's Vds and Vdsat of
the signal path had no device to read. Each bench now holds replica devices of the same W,
L and nf whose terminals copy the DUT's nets through unity VCVS. The nets they copy (CTL,
FOLDP, FOLDN, TAIL, SINKP, SINKN, VBN, VCN, VCPS) are labelled in the layout. On the
schematic at ss_cold the replicas read the same Vdsat and Vds as the devices to all printed
digits.

The first ota_loop run on the extracted OTA at ff_hot then gave a p1 loop gain of 39.2 dB at
100 Hz against 65.2 dB on the schematic, flat from 100 Hz to 100 kHz. The OTA itself still had
67 dB. The drawn OTA is not exactly symmetric, so a differential injection of 1 V leaves about
10 mV of common mode on both inputs, and the bench divided single-ended node voltages, of
which that common mode was most of the DUT side.

1. Tv is the ratio of the differential summing-node voltage to the differential input voltage,
   and Ti uses the mean of the two probe currents with their signs.
2. On the schematic the figures did not move (72.5 deg at ff_hot). On the extracted OTA at
   ff_hot the p1 loop gain is 64.8 dB and the phase margin 69.9 deg (70.0 deg before).

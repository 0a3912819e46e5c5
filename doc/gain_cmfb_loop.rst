Common-mode loop of the gain stage
==================================

G holds its output common mode at VCMREF, the ladder's centre tap, with a loop that lies wholly
inside the block. The centre tap CM of the load resistor drives the sense side XMC1 of the CMFB
pair, the reference side XMC2 takes VCMREF, and the current of XMC2 flows in the diode XMCD, whose
gate PB drives the controlled loads XMLP1 and XMLN1. Those two currents close the loop at the
outputs. The row ``gain_cmfb_phase_margin`` (at least 45 deg) reads
``gain_loop.cmfb_phase_margin_deg`` on the extracted G, whose netlist keeps the net names but not
the device names, and in which a deck cannot split a net.

How gain_loop breaks the loop
-----------------------------

We break the loop at the controlled loads, as ``ota_loop.sp`` does at the OTA's folding sources.
Sources on each output cancel the current that PB sets in its load, and others inject the current
that a gate at the test source VCT would set. The return ratio is then T = -v(PB)/v(VCT). The
cancelling sources see only the ac part of PB (through 1 F and 1 kOhm, a corner at 0.16 mHz), so
the operating point keeps its loop and its output common mode. Each current has two parts, the gm
of the load and its gate-to-drain transcapacitance (-cdg of the kit's BSIM model, about 14 fF for
XMLP1), which a VCCS and a CCCS copying a capacitor carry.

The gm of the sources comes from two replicas of XMLP1 in the deck. They copy its drain and source
voltages, and their gates sit 1 mV above and below PB. We take the difference of their currents,
not the BSIM gm that ngspice reports, because the kit's pfet has source and drain resistance
outside the BSIM core. At tt the BSIM gm of XMLP1 in the first circuit was 236.9 uS and the terminal
transconductance 235.6 uS, and the 0.54 % difference left a loop of 0.0054 T closed. With T near
100 at low frequency, that alone read the loop gain 4.7 dB high (failure note "Gain stage
common-mode loop broken at the BSIM gm"). The cdg comes from one of the replicas.

The old estimate drove VCMREF through a probe and took T = H/(1 - H) with H = vocm/vcmref. That
holds only where the sense path (centre tap, lead capacitors, XMC1) and the reference path (XMC2)
have the same gain at every frequency. They do not, and at the cold, low-supply corners, where the
CMFB pair runs in triode, the estimate reads up to 103 deg. The deck still prints it as
``cmfb_probe_phase_margin_deg``, for comparison only, and no row reads it.

Cross-check by double injection
-------------------------------

``benches/gain_loop_injection.sp`` splits the loop between PB and the load gates and applies
Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), with a voltage source in series and a
current source at the load side. Only the schematic can be split. The deck scales G's own XMLP1
and XMLN1 to nothing (``alter`` of their m to 1e-9) and places copies of them, with their gates on
a net of the deck, PBL, outside G. It has a configuration of its own and no row:

    signoff sim benches/injection/injection.toml gain_loop_injection --schematic --corner tt

The broken loop and the double injection give the same low-frequency loop gain to 0.01 dB at every
corner, and margins within 0.2 deg. Without the transcapacitance part the broken loop read
0.7 to 1.0 deg higher than the injection, since the current that it carries from PB into the
outputs then stayed in the loop uncancelled.

Results
-------

All figures are ``cmfb_phase_margin_deg`` (broken loop), ``cmfb_probe_phase_margin_deg`` (probe)
and ``cmfb_injection_phase_margin_deg`` (double injection), in degrees, from ``signoff sim`` of
the decks above. "Extracted" is the main configuration's netlist (``make all``), "schematic" the
same bench with ``--schematic``. The locked corners come first, then the crossings of
``benches/crossings/crossings.toml``. The broken loop of the first circuit was run with ngspice on
the decks that ``signoff sim`` wrote, with that circuit's netlists in place of the final ones.

Final circuit, with the cascoded 16:1 bias loop and the 1:1 controlled loads:

================  ===============  ===============  ================  ================  ===========
Corner            Probe,           Broken loop,     Broken loop,      Double injection  T at 1 kHz
                  extracted        extracted        schematic         schematic         extracted
================  ===============  ===============  ================  ================  ===========
tt                74.2             73.9             71.5              71.4              36.4 dB
ss_cold           95.9             86.1             86.8              86.7              27.4 dB
ss_hot            83.3             81.5             79.5              79.4              28.5 dB
ff_hot            70.4             71.2             68.3              68.2              35.7 dB
ss_cold_high      75.4             74.8             72.8              72.7              39.9 dB
ff_hot_low        87.2             85.8             83.8              83.6              25.0 dB
ss_passives_low   90.0             87.8             89.7              89.6              22.2 dB
ff_passives_high  74.2             74.4             72.3              72.2              36.5 dB
================  ===============  ===============  ================  ================  ===========

The crossover lies between 8.5 MHz (ss_passives_low) and 40.5 MHz (ff_hot) on the extraction. With
the 4:1 bias loop that came before (see the note on G under mismatch) the extracted broken loop
read 68.2 deg at ff_hot to 87.5 deg at ss_passives_low, and the schematic 67.3 to 88.3 deg.

First circuit, before G was mended (replicas and copies at its XMLP1 size):

================  ===============  ===============  ================  ================
Corner            Probe,           Broken loop,     Broken loop,      Double injection
                  extracted        extracted        schematic         schematic
================  ===============  ===============  ================  ================
tt                53.0             60.6             61.5              61.3
ss_cold           61.7             74.9             79.5              79.2
ss_hot            59.5             68.1             71.2              70.9
ff_hot            49.9             58.4             58.8              58.6
ss_cold_high      53.4             61.1             62.1              61.9
ff_hot_low        60.8             70.9             73.1              72.7
ss_passives_low   60.2             78.6             84.3              83.9
ff_passives_high  53.9             62.3             63.2              62.9
================  ===============  ===============  ================  ================

On the first circuit the probe read 7.7 to 18.3 deg below the broken loop, so the 49.9 deg at ff_hot
that stood against the 45 deg limit was the estimate's and not the loop's. Its extracted layout
also coupled 11 fF from OUTP and 10 fF from OUTN into NK, the gate of the bias loop, and with
the CMFB loop broken that path raised T by 5 to 10 dB near 1 MHz. A 1 F capacitor on NK in the
deck removed the peak. The final circuit runs its bias loop at three times the current, and T on its extraction
has no peak (its largest value is its value at 1 kHz at every corner). The deck wraps the phase
into -180 to +180 deg before it reads the margin, so that a turn of the unwrapped phase below the
crossover cannot shift it.

Under mismatch
--------------

No row reads the margin with mismatch samples, and it is meaningless there. The two replicas of
XMLP1 sit 1 mV either side of PB, and with the kit's mismatch models each draws a threshold offset
of about 2 mV, so the difference of their currents is no longer the gm of XMLP1 and the sources no
longer cancel its current. On the extraction at tt with 8 samples the margin read 20.5 to
124.7 deg, with no crossover at one sample, on the 4:1 bias loop, and 23.5 to 102.3 deg, with no
crossover at two samples, on the 16:1 loop.

Run time
--------

gain_loop at tt on the extraction takes 1.6 to 1.8 CPU-seconds (three runs of its ngspice deck,
1.71, 1.64 and 1.79 s of user and system time), against 1.1 to 1.3 s for the deck and circuit
before. The probe's sweep takes 0.4 s of it. The operating point of the final circuit is the
harder one to find: in an earlier version of this deck every one of its four operating points
needed ngspice's true gmin stepping and the run took 3.3 s, while this one converges with dynamic
gmin stepping like the first circuit.

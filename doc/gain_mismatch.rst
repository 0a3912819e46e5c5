Gain of G under mismatch
========================

G's gain follows the transconductance of its input pair with a weight of about a third, because
gm*Rs is about 2 and the output conductances take part of the rest. The pair's gm follows its tail
current, which is the constant-gm loop's current times two mirror ratios, XMPC to XMPB and XMTP to
XMBN. Any error in that chain reaches G at about a third of its size. The resistors enter only as
ratios, so their mismatch weighs little.

The largest term is the loop itself. XMBA and XMBB run in weak inversion, where the drop on the
bias resistor is n*Vt*ln(K) for a width ratio K. A threshold offset between the two devices adds
to that drop, so the loop current moves by the offset over the drop. With K = 4 the drop was 44 mV
at tt (35 mV at ss_cold), and one sigma of the kit's offset between a 7 um XMBA and XMBB was
3.6 mV, about 8 % of the loop current.

How the shares are found
------------------------

``benches/gain_mismatch.sp`` moves the threshold of one device of G by 1 mV, or one resistor unit
by its own sigma, from the nominal operating point, and reads the change of G at 1 kHz with the
load of gain_loop. Each change per mV is multiplied by that device's sigma from the kit's mismatch
model (3.356 mV/sqrt(WL) for the nfet with the kit's width and length factors, 5.856 mV/sqrt(WL)
for the pfet, 0.96 % on the resistor body and 5.3 % on its head). The shares add as squares. The
deck names G's devices, so it runs on the schematic only:

    signoff sim benches/mismatch/mismatch.toml gain_mismatch --schematic --corner tt

It takes about 90 CPU-seconds. Every figure below is from it, at tt on the schematic, as a
percentage of G for one sigma.

================  ========================  ========================
Device            4:1 loop, L = 1 um tails  16:1 loop, L = 2 um tails
================  ========================  ========================
XMBA              1.97                      0.63
XMBB              0.99                      0.16
XMPB              0.61                      0.43
XMBN              0.47                      0.26
XMPA              0.29                      0.13
XMPC              0.21                      0.21
XMTP, XMTN        0.14                      0.07
Bias resistors    0.24                      0.16
Degeneration      0.26                      0.26
Load resistors    0.19                      0.19
Everything else   0.13                      0.08
Total             2.41                      0.94
================  ========================  ========================

The offset of the input pair, which moves the outputs' operating point, gives 0.0003 % per device
and is lost among the others. XMBA alone carried two thirds of the variance before.

What was changed
----------------

- The loop runs at 16:1. XMBB has 32 fingers of 7/0.25 um and the bias resistor 8 units, so the
  loop current stays at 10.6 uA at tt and the drop doubles to 87 mV (69 to 118 mV over the eight
  corners).
- XMBA has two fingers of 7 um. One finger at 16:1 flattened G's rise with temperature, and ss,
  1.98 V, -40 C became the highest corner (the failure note "Gain stage bias loop at 16:1 with one
  XMBA finger"). Two fingers run at about 0.6 of an input finger's current density and restore it.
- XMBN, XMTP, XMTN and XMCT are 2 um long instead of 1 um, with the same widths and ratios.
  XMTP and XMTN have four fingers of 9.44 um so that the row keeps its length.
- The fixed loads went from 10.55 to 10.625 um fingers, because the longer tails moved the
  output common mode (the failure note "Gain stage output common mode after the longer tails").

On the extraction at the eight corners (gain_loop; gain_startup and headroom_gain, whose
transistor replicas now have G's sizes):

================  =====  =========  =========  =======  =========  ========  ==========
Corner            G      CM margin  CM error   Current  Bandwidth  Start-up  Saturation
                         (deg)      (mV)       (uA)     (MHz)      (ns)      margin (mV)
================  =====  =========  =========  =======  =========  ========  ==========
tt                9.375  73.9       1.0        203.2    19.6       383.6     370.2
ss_cold           9.202  86.1       -6.7       146.3    16.1       404.2     377.3
ss_hot            9.278  81.5       -0.4       229.4    15.6       421.9     277.0
ff_hot            9.348  71.2       5.6        298.3    24.2       351.9     336.9
ss_cold_high      9.319  74.8       0.0        148.1    16.2       396.5     376.6
ff_hot_low        9.086  85.8       1.0        295.7    24.4       355.6     249.8
ss_passives_low   9.171  87.8       -0.3       195.6    24.7       379.1     352.0
ff_passives_high  9.377  74.4       1.7        223.9    15.8       376.4     379.9
================  =====  =========  =========  =======  =========  ========  ==========

G spreads 1.57 % either side of 9.23 (1.72 % either side of 9.27 before). Its current moved by
3 % at the most and stays at 203 uA at tt, its bandwidth by less than 1 %, and the whole circuit's
power-down current at ff_hot (pd) is 1.354 uA against 1.353 uA. G's area went from 9,233 to
9,305 um^2. The next terms are XMPB and XMPC. Making them larger means a larger NK node, which
sets G's start-up, or more loop current.

Results on the extraction
-------------------------

Both runs use the main configuration's netlist with eight fixed seeds at tt. The draws follow the
order of the devices in the netlist, so a sample of the first circuit and the sample of the same
seed in the second are not the same draw.

``signoff sim signoff/bealoop.toml gain_loop --corner tt --samples 8``, G per sample:

=========  =====  =====  =====  =====  =====  =====  =====  =====  ===========  ============
Circuit    1      2      3      4      5      6      7      8      Range        Sigma/mean
=========  =====  =====  =====  =====  =====  =====  =====  =====  ===========  ============
4:1 loop   9.603  9.095  9.142  9.435  9.540  9.842  8.879  9.351  8.879-9.842  3.33 %
16:1 loop  9.273  9.336  9.372  9.194  9.364  9.375  9.397  9.278  9.194-9.397  0.74 %
=========  =====  =====  =====  =====  =====  =====  =====  =====  ===========  ============

The sigma is the sample standard deviation of the eight values (n - 1). The nominal G at tt went
from 9.3697 to 9.3745.

``signoff sim signoff/bealoop.toml trim --corner tt``, best code and pole error per sample:

=========  ======  ======  ======  ======  ======  ======  ======  ======
Circuit    1       2       3       4       5       6       7       8
=========  ======  ======  ======  ======  ======  ======  ======  ======
4:1 loop   5       4       3       3       2       2       0       1
           0.0022  0.0003  0.0006  0.0004  0.0026  0.0032  0.0018  0.0004
16:1 loop  3       3       3       2       3       3       3       3
           0.0021  0.0027  0.0011  0.0019  0.0006  0.0009  0.0030  0.0013
=========  ======  ======  ======  ======  ======  ======  ======  ======

The best codes now lie at 2 and 3 (sigma 0.35 code) against 0 to 5 (1.6 codes), so
``trim_best_code_mismatch`` holds at every sample. The largest pole error is 0.0030 against 0.0032,
because the error left after the best code is set by the trim step (about 0.006) and by the other
blocks' mismatch, not by G.

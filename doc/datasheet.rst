Bealoop datasheet
=================

Bealoop is a second-order delta-sigma modulator hard macro for SKY130, meant for automotive
current-sense and sensor converters. It samples a differential input at 5.12 MHz and puts out a
3-bit thermometer code every cycle. With an oversampling ratio of 32 the signal band is 80 kHz, and
a decimation filter in the SoC turns the codes into samples. The first integrator is a
switched-capacitor integrator around one folded-cascode OTA. The second is passive, and its leak is
cancelled by feeding the gain stage G back through a trimmed capacitor (NTF zero compensation), so
the second pole sits at z = 1 once TRIM is set. PD stops the macro, and VALID rises within 2 us
after PD is released.

.. code-block:: text

    VINP/VINN ──► active integrator ──y1──► passive integrator ──y2──► G ──► quantizer ──► D6:0
                  (OTA, 7 x 400 fF,         (Cs2, C2, DAC-B,          9.3   (7 StrongARM
                   Ci, DAC)                  Cf trimmed by TRIM2:0)           comparators, ladder)
                      ▲                          ▲          ▲                         │
                      └──────────── D6:0 ────────┘          └─────── G y2 ────────────┘
    CLK ──► clock generator (p1, p2, p1e, p2e, strobe)      PD ──► bias, ladder, wake sequencer ──► VALID

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VINP, VINN
     - input
     - differential input, common mode 0.9 V, full scale 0.8 V peak differential
   * - VREFP, VREFN, VCM
     - input
     - 1.3 V, 0.5 V and 0.9 V references, each driven through at most 50 ohm
   * - IREF
     - input
     - 10 uA bias current into the macro; held at VSS while PD is high, so a source left on keeps
       sinking its current here; it is not part of the power-down supply current
   * - CLK
     - input
     - 5.12 MHz, 50 % duty cycle
   * - PD
     - input
     - high for power-down; the clock may keep running
   * - TRIM2, TRIM1, TRIM0
     - input
     - compensation trim code, static while converting
   * - D6 to D0
     - output
     - thermometer code (D0 set for every level above the lowest), valid from one strobe to the next
   * - VALID
     - output
     - high while the codes are valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency
     -
     - 5.12
     -
     - MHz
   * - Input common mode
     -
     - 0.9
     -
     - V
   * - Input for a stable loop (DC)
     - -0.57
     -
     - 0.57
     - of full scale
   * - Load on each digital output
     -
     - 20
     -
     - fF

The macro was simulated at four corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 125 C) and ff_hot (1.98 V, 125 C), with slow resistors and capacitors at ss and fast ones
at ff. The crossings of supply, temperature and passives are in the crossings note, and every
block figure is met there.

Output code
-----------

The count n of D bits that are high gives the DAC level v = (2 n - 7) / 7 of full scale, so the
eight codes stand for -7/7, -5/7, ... +7/7 and never zero. For a DC input the mean of v over many
cycles equals the input in units of full scale. The signal transfer function is a delay of two
cycles, and the noise transfer function is (1 - z^-1)^2 once the trim is right.

Electrical characteristics
--------------------------

The table below holds every row of the main sign-off configuration with its figure at each
corner (a range where the row runs mismatch samples or more input levels there), from
``signoff run signoff/bealoop.toml`` in the CI run of ``.ci/run`` on a clean clone of the commit
that mended G, re-centred the trim and gave the benches their real loads. The source column says whether a figure comes from the model, a schematic,
the extracted layout of the OTA, G and the passive integrator with the other blocks as schematics
(the extracted core), or the RTL. An empty cell is a corner that the row does not run.

.. include:: datasheet/characteristics.rst

Power-up and power-down
-----------------------

While PD is high the clock generator is stopped, every bias is off and the ladder is open, and the
supply current with CLK running is the powerdown_current row above. The sequencer's standard cells
are simulated from the kit's netlists, which carry no junction areas, so their junction leakage is
not in this figure. When PD falls, the sequencer synchronises the release in two flops and holds
the integrators in reset for three more cycles. Counted in rising CLK edges that see PD low, RST
falls on the fifth and VALID rises on the eighth, when the third code after the release has been
latched. VALID therefore comes at most 8 clock periods (1.5625 us) after PD falls, and the codes
before it must be discarded. Raising PD clears VALID at once and stops the conversion.

Hold PD high while VDD ramps, because only PD clears the sequencer.

.. image:: datasheet/wake.png
   :alt: VALID, y1 and the thermometer count after PD falls, tt corner

The plot is the tt 128-code run of the wake bench (extracted core, +0.37 of full scale, PD falling
1 ns before a CLK edge), from the same sign-off run as the table above.

Trim
----

Cf, set by TRIM[2:0], cancels the leak of the passive integrator. The table gives the second pole at
every code and corner, from the trim bench run at all eight codes on the extracted passive
integrator and G (``make trim-table``), with the best code of each corner marked. A pole within
0.005 of 1 keeps the loop within a fraction of a dB of the ideal one.

.. include:: datasheet/trim_table.rst

.. image:: datasheet/trim.png
   :alt: second-integrator pole against the trim code at four corners

The best code is 3 at tt, ss_hot and ff_hot and 4 at ss_cold, and 2 to 5 at the crossings of
supply, temperature and passives. One code does not hold the pole within 0.005 over the whole
temperature range of a slow part (code 3 leaves 0.0075 at ss_cold, code 4 leaves 0.0064 at ss_hot), so the system must set TRIM from the die temperature, or trim again when the
temperature has moved. On a part the code can be found by converting a zero or small DC input at
each code and keeping the code with the least in-band noise after the decimation filter, because a
pole short of 1 moves the NTF zero off DC and lifts the noise at the low end of the band. Over the
trim bench's eight mismatch samples at tt the best code moved by at most one step.

Model and SNDR
--------------

The real-number SystemVerilog model in ``model/`` follows the loop equations, with each block's
non-ideal figures taken from transistor benches at the same corner: the OTA's gain, bandwidth and
slew, the first integrator's charge error at three input levels and four DAC counts, the pole at the
chosen code, G's gain and offset, the comparator offsets and the DAC unit errors from fixed-seed
mismatch runs (seed 1), and the thermal noise (kT/C and the OTA's .noise, an estimate, since
ngspice's devices are silent in transient) as seeded random numbers at the input. The model runs
in Icarus and in Verilator with identical codes. The SNDR rows of the table above are the model's
at each corner.

.. image:: datasheet/spectrum.png
   :alt: output spectrum of the model at tt for a -6 dBFS tone

The spectrum is the model at tt with the parameters of the sign-off run (32768 codes, a -6 dBFS
tone at 17.7 kHz, Blackman-Harris window). SNDR against the input level comes from
``make datasheet`` with the same parameters:

.. image:: datasheet/level.png
   :alt: SNDR against input level at tt

.. include:: datasheet/level.rst

SNDR peaks at 76.7 dB near -2 dBFS and collapses at 0 dBFS, where the loop overloads. A DC
input must stay within 0.57 of full scale.

The comparator offsets and DAC unit errors are a draw of each part. ``make seed-spread`` runs the
model at tt over 24 seeds of the transistor benches' mismatch draws. This table was made on the
circuit before G was mended and the trim re-centred, and has not been run again since:

.. include:: datasheet/seeds.rst

Layout
------

The OTA, G and the passive integrator with its trim array are drawn in Magic from the kit's device
generators and pass DRC in Magic and KLayout and LVS in netgen. The comparators, ladder, clock
generator, bias and sequencer are schematics with estimated wire loads, and the sequencer is also
taken through the OpenROAD flow on sky130hd, where it routes with no violation.

.. list-table::
   :header-rows: 1

   * - OTA
     - G
   * - .. image:: layout/ota.png
     - .. image:: layout/gain_stage.png
   * - Passive integrator
     - Trim array
   * - .. image:: layout/passive_integrator.png
     - .. image:: layout/trim_array.png

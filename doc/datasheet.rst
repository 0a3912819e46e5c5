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
     - 10 uA bias current into the macro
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
at ff. The crossings of supply, temperature and passives are in the crossings note, and two figures
miss there (G's gain and the trim range at ff, 1.62 V and 125 C).

Output code
-----------

The count n of D bits that are high gives the DAC level v = (2 n - 7) / 7 of full scale, so the
eight codes stand for -7/7, -5/7, ... +7/7 and never zero. For a DC input the mean of v over many
cycles equals the input in units of full scale. The signal transfer function is a delay of two
cycles, and the noise transfer function is (1 - z^-1)^2 once the trim is right.

Electrical characteristics
--------------------------

The table below holds every row of the main sign-off configuration with its least, typical (tt) and
greatest figure over the corners (or over the mismatch samples, where the row says so), from the
``signoff run`` of ``.ci/run``. The source column says whether a figure comes from the model, a
schematic, the extracted layout of the OTA, G and the passive integrator with the other blocks as
schematics (the extracted core), or the RTL.

.. include:: datasheet/characteristics.rst

Power-up and power-down
-----------------------

While PD is high the clock generator is stopped, every bias is off and the ladder is open, and the
supply current with CLK running is the powerdown_current row above. When PD falls, the sequencer
synchronises the release in two flops and holds the integrators in reset for three more cycles.
VALID rises when the third code after the release is latched, at most 8 cycles plus the phase of PD
against CLK after PD falls. The codes before VALID must be discarded. Asserting PD at any time stops
the conversion at once and clears VALID.

.. image:: datasheet/wake.png
   :alt: VALID, y1 and the thermometer count after PD falls, tt corner

The plot is the tt 128-code run of the wake bench (extracted core, +0.37 of full scale, PD falling
1 ns before a CLK edge), from the same sign-off run.

Trim
----

Cf, set by TRIM[2:0], cancels the leak of the passive integrator. The table gives the second pole at
every code and corner, from the trim bench run at all eight codes on the extracted passive
integrator and G (``make trim-table``). A pole within 0.005 of 1 keeps the SNDR within a fraction of
a dB of the ideal loop.

.. include:: datasheet/trim_table.rst

.. image:: datasheet/trim.png
   :alt: second-integrator pole against the trim code at four corners

Code 3 is the typical choice and suits every corner of the table. On a part, the code can be
chosen at test by converting a zero or small DC input at each of the eight codes and keeping the
code whose in-band noise (after the decimation filter) is least, because a pole short of 1 moves the
NTF zero off DC and lifts the noise at the low end of the band. The mismatch samples of the trim
bench moved the best code by at most one step from the typical part.

Model
-----

The real-number SystemVerilog model in ``model/`` follows the loop equations with each block's
non-ideal figures taken from transistor simulations at the same corner: the OTA's gain, bandwidth
and slew, the switches' charge error, the pole at the chosen code, G's gain and offset, the
comparator offsets and the DAC unit errors from fixed-seed mismatch runs, and an estimate of the
thermal noise from .noise and kT/C. It runs in Icarus and Verilator.

Layout
------

The OTA, G and the passive integrator with its trim array are drawn in Magic from the kit's device
generators and pass DRC in Magic and KLayout and LVS in netgen.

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

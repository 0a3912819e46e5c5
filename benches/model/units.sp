capacitance of each DAC unit from the current of a 1 V/us ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u

* units as sized in the integrators, each on its own ramp, with one measure each
.include units.inc

.tran 10n 1u
.control
set num_threads=1
set numdgt=12
run
.endc
.end

First integrator with its clocks, bias, boosted switches and DAC, D and the input forced
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/active_integrator.spice
.include ../../spice/bias.spice
.include ../../spice/clock_generator.spice
.include ../../spice/bootstrap_switch.spice
.include ../../spice/and2.spice
.include ../../spice/ota.spice
.include ../../spice/feedback_dac.spice

.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
.param tclk=195.3125n

* supplies and references, each through its source impedance
VDD vdd 0 {vdd}
VREFP_SRC refp_src 0 {vrefp}
RREFP refp_src vrefp 50
VREFN_SRC refn_src 0 {vrefn}
RREFN refn_src vrefn 50
VCM_SRC cm_src 0 {vcm}
RCM cm_src vcm 50
IREF 0 iref {iref}
RIREF iref 0 10meg
CIREF iref 0 1p
VCLK clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_src clk 50
VPD pd 0 0
VPDB pdb 0 {vdd}

* input, D and reset for each cycle, written by the characterisation
.include schedule.inc
RINP inp_src vinp 50
RINN inn_src vinn 50
ERSTB rstb 0 value={vdd - v(rst)}

XBIAS vdd 0 iref pd ibota ibg ibq bias
XCLK vdd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb stb clock_generator
XINT1 vdd 0 vinp vinn vrefp vrefn vcm ibota p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb pd pdb
+ d0 d1 d2 d3 d4 d5 d6 y1p y1n active_integrator

* Cs2 of the second integrator and its wiring, held as a fixed load
CLP y1p 0 1.1p
CLN y1n 0 1.1p

.option klu method=gear reltol=1e-4 vntol=1e-5 abstol=1e-10 chgtol=3e-14
.tran 0.5n 5u 0 10n
.control
set num_threads=1
save v(clk) v(y1p) v(y1n) v(p2)
run
rusage trantime
set numdgt=12
wrdata integrator.dat v(clk) v(y1p) v(y1n) v(p2)
.endc
.end

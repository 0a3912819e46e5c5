First integrator with its clocks, bias, boosted switches and DAC, the second integrator on y1, D and the input forced
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/active_integrator.spice
.include ../../spice/bias.spice
.include ../../spice/clock_generator.spice
.include ../../spice/bootstrap_switch.spice
.include ../../spice/and2.spice
.include ../../spice/ota.spice
.include ../../spice/feedback_dac.spice
.include ../../spice/passive_integrator.spice
.include ../../spice/gain_stage.spice
.include ../../spice/ladder.spice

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

* second integrator on y1, at the centre trim code
* G's inputs are held at y2's operating level, so its outputs sit at the ladder centre through
* G's own output stage. Fed from y2, G would close the compensation, and with D scheduled
* instead of decided y2 would walk out of G's range within a few cycles.
VT2 trim2 0 0
VT1 trim1 0 {vdd}
VT0 trim0 0 {vdd}
XINT2 vdd 0 y1p y1n gop gon t3 vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
+ d0 d1 d2 d3 d4 d5 d6 trim0 trim1 trim2 y2p y2n passive_integrator
XGAIN vdd 0 vrefp vrefp gop gon t3 ibg pd pdb gain_stage
XLAD vdd 0 vrefp vcm pd pdb t0 t1 t2 t3 t4 t5 t6 ladder

* top-level wire estimates
CWGOP gop 0 40f
CWGON gon 0 40f
CWT3 t3 0 30f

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

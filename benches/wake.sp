Bealoop wake-up from power-down and 128-code mean at a DC input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bealoop.spice
.include ../spice/active_integrator.spice
.include ../spice/trim_array.spice
.include ../spice/bias.spice
.include ../spice/clock_generator.spice
.include ../spice/bootstrap_switch.spice
.include ../spice/and2.spice
.include ../spice/ota.spice
.include ../spice/feedback_dac.spice
.include ../spice/passive_integrator.spice
.include ../spice/gain_stage.spice
.include ../spice/ladder.spice
.include ../spice/comparator.spice
.include ../spice/quantizer.spice
.include ../spice/wake_sequencer.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
.param vin_fs=0.37 pd_phase_ns=-1
.param trim2=0 trim1=1 trim0=1
.param tclk=195.3125n
.param tedge={tclk + 0.5n}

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

* input, DC at vin_fs of the 0.8 V full scale
VINP_SRC inp_src 0 {vcm + vin_fs*0.4}
RINP inp_src vinp 50
VINN_SRC inn_src 0 {vcm - vin_fs*0.4}
RINN inn_src vinn 50

* clock and power-down, PD falling pd_phase_ns after the middle of a rising edge
VCLK clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_src clk 50
VPD pd 0 pwl(0 {vdd} {tedge + pd_phase_ns*1n - 0.5n} {vdd} {tedge + pd_phase_ns*1n + 0.5n} 0)
VT2 trim2 0 {trim2*vdd}
VT1 trim1 0 {trim1*vdd}
VT0 trim0 0 {trim0*vdd}

* figures the measurement needs, carried as node voltages
VPAR1 par_vin 0 {vin_fs}
VPAR2 par_tpd 0 {(tedge + pd_phase_ns*1n)*1e9}

XDUT vdd 0 vinp vinn vrefp vrefn vcm iref clk pd trim2 trim1 trim0 d6 d5 d4 d3 d2 d1 d0 valid bealoop

* pin loads
CL6 d6 0 20f
CL5 d5 0 20f
CL4 d4 0 20f
CL3 d3 0 20f
CL2 d2 0 20f
CL1 d1 0 20f
CL0 d0 0 20f
CLV valid 0 20f

* The mean code is a sum of integrated charge, so the Newton tolerance is tighter than the default.
* At chgtol 1e-13 the kit's flops miscounted at ff_hot; xmu 0.4 damps trapezoidal ringing on them.
* Bypass skips the evaluation of a device whose terminal voltages moved less than the tolerances.
.option reltol=2e-4 klu bypass=1 vntol=1e-5 abstol=1e-10 chgtol=3e-14 xmu=0.4
* VALID rises at the ninth CLK edge, at 1.5625 us, and the window needs 128 more edges, the last at
* 26.5630 us; the run stops 87 ns after it.
.tran 0.5n 26.65u 0 10n
.control
set num_threads=1
* in the order of the measurement's columns
set vectors = ( v(clk) v(valid) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(par_vin) v(par_tpd) v(xdut.y1p) v(xdut.y1n) vdd#branch vrefp_src#branch vrefn_src#branch vcm_src#branch v(vdd) v(refp_src) v(refn_src) v(cm_src) )
save $vectors
* the 128-code run, from the release set by pd_phase_ns
run
rusage totiter traniter tranpoints trantime
wrdata wake.dat $vectors
* The short run on the same circuit, which spares a second parse of the netlist: PD falls 1 ns
* after the CLK edge at tclk + 0.5 ns (the latest release), and the run stops at VALID. The
* rusage figures of one circuit add up over its runs, so the second line is the sum of both.
let vpd_high = v(vdd)[0]
let release = 195.3125e-9 + 0.5e-9 + 1e-9
let pd_start = release - 0.5e-9
let pd_end = release + 0.5e-9
let release_ns = release * 1e9
alter @vpd[pwl] = [ 0 $&vpd_high $&pd_start $&vpd_high $&pd_end 0 ]
alter vpar2 dc = $&release_ns
stop when v(valid) > 1.4
tran 0.5n 3u 0 10n
rusage totiter traniter tranpoints trantime
wrdata short.dat $vectors
.endc
.end

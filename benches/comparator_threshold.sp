comparator threshold with a 100 mV common-mode gap between signal and reference
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/comparator.spice
.include ../spice/quantizer.spice
.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
.param vref_diff = 0.4*4/7
.param period = 20n
.param first_ramp = 100n
.param span = 200m
.param ramp_time = 4000n
.param vtest = 0.4*4/7

VDD vdd 0 {vdd}
VPD pd 0 0

* Taps centred on 1.05 V in ladder steps, so comparator 5 (T5 against T1) sits at the +4/7
* threshold. The whole quantizer is used, so its own tail bias takes the kickback of all seven.
VT0 t0_src 0 {1.05 - 3*0.4/7}
VT1 t1_src 0 {1.05 - 2*0.4/7}
VT2 t2_src 0 {1.05 - 1*0.4/7}
VT3 t3_src 0 1.05
VT4 t4_src 0 {1.05 + 1*0.4/7}
VT5 t5_src 0 {1.05 + 2*0.4/7}
VT6 t6_src 0 {1.05 + 3*0.4/7}
RT0 t0_src t0 5k
RT1 t1_src t1 5k
RT2 t2_src t2 5k
RT3 t3_src t3 5k
RT4 t4_src t4 5k
RT5 t5_src t5 5k
RT6 t6_src t6 5k
CT0 t0 0 50f
CT1 t1 0 50f
CT2 t2 0 50f
CT3 t3 0 50f
CT4 t4 0 50f
CT5 t5 0 50f
CT6 t6 0 50f

* Signal pair at 1.15 V. Strobes at +2, -2 and +2 mV about vtest, then a ramp of 1 mV a strobe.
BSIG vid 0 v = time < first_ramp ? {vtest} + (time < 20n ? 2m : (time < 40n ? -2m : 2m)) : {vref_diff} - span/2 + span*(time-first_ramp)/ramp_time
ESP sig_p_src 0 vol = '1.15 + v(vid)/2'
ESN sig_n_src 0 vol = '1.15 - v(vid)/2'
RSP sig_p_src sigp 1k
RSN sig_n_src sign 1k
CSP sigp 0 0.2p
CSN sign 0 0.2p

* bias block's 5 uA sink
IBQ ib 0 5u

VSTB stb 0 pulse(0 {vdd} 10n 0.2n 0.2n {period/2 - 0.2n} {period})
XQ vdd 0 sigp sign t0 t1 t2 t3 t4 t5 t6 stb ib pd d0 d1 d2 d3 d4 d5 d6 quantizer
CD0 d0 0 30f
CD1 d1 0 30f
CD2 d2 0 30f
CD3 d3 0 30f
CD4 d4 0 30f
CD5 d5 0 30f
CD6 d6 0 30f

.tran 0.05n {first_ramp + ramp_time}
.control
save v(d5) v(stb) v(vdd)
* The ramp's figure is the strobe at which D5 first rises on the ramp, so the run stops there. D5
* may be high from the strobes before the ramp; the ramp's first strobe, at 110 ns, clears it.
stop when time > 130n when v(d5) > 1.4
run
delete all
let period = 20e-9
let ramp_time = 4000e-9
let span = 200e-3
let vref_diff = 0.4 * 4 / 7

* flip point on the ramp, taken at the last strobe edge before D5 rises
meas tran t_flip when v(d5) = 'vdd/2' rise=1 td=100n
let edge = 10.1e-9 + floor((t_flip - 10.1e-9) / period) * period
let vid_flip = vref_diff - span / 2 + span * (edge - 100e-9) / ramp_time
let threshold_error_mv = abs(vid_flip - vref_diff) * 1000
echo "threshold_error_mv = $&threshold_error_mv"

* The decision is timed 2 mV past the measured flip point, so the threshold error does not
* eat into the overdrive. Strobes at 10, 30 and 50 ns, the output buffers included.
set flip_value = "$&vid_flip"
alterparam vtest = $flip_value
reset
save v(d5) v(stb) v(vdd)
tran 0.05n 100n
meas tran t_stb when v(stb) = 'vdd/2' rise=3
meas tran t_q when v(d5) = 'vdd/2' rise=1 td=45n
let decision_ns = (t_q - t_stb) * 1e9
echo "decision_ns = $&decision_ns"
.endc
.end

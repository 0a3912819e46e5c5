comparator threshold with a 100 mV common-mode gap between signal and reference
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/comparator.spice
.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
.param vref_diff = 0.4*4/7
.param period = 20n
.param first_ramp = 100n
.param span = 200m
.param ramp_time = 8000n
.param vtest = 0.4*4/7

VDD vdd 0 {vdd}

* reference pair at 1.05 V, set to the +4/7 tap difference
VRP refp_src 0 {1.05 + vref_diff/2}
VRN refn_src 0 {1.05 - vref_diff/2}
RRP refp_src refp 5k
RRN refn_src refn 5k
CRP refp 0 50f
CRN refn 0 50f

* Signal pair at 1.15 V. Strobes at +2, -2 and +2 mV about vtest, then a ramp of 0.5 mV a strobe.
BSIG vid 0 v = time < first_ramp ? {vtest} + (time < 20n ? 2m : (time < 40n ? -2m : 2m)) : {vref_diff} - span/2 + span*(time-first_ramp)/ramp_time
ESP sig_p_src 0 vol = '1.15 + v(vid)/2'
ESN sig_n_src 0 vol = '1.15 - v(vid)/2'
RSP sig_p_src sigp 1k
RSN sig_n_src sign 1k
CSP sigp 0 0.2p
CSN sign 0 0.2p

VSTB stb 0 pulse(0 {vdd} 10n 0.2n 0.2n {period/2 - 0.2n} {period})
XCMP vdd 0 sigp sign refp refn stb q qb comparator
CQ q 0 5f
CQB qb 0 5f

.tran 0.05n {first_ramp + ramp_time}
.control
run
let period = 20e-9
let ramp_time = 8000e-9
let span = 200e-3
let vref_diff = 0.4 * 4 / 7

* flip point on the ramp, taken at the last strobe edge before Q rises
meas tran t_flip when v(q) = 'vdd/2' rise=1 td=100n
let edge = 10.1e-9 + floor((t_flip - 10.1e-9) / period) * period
let vid_flip = vref_diff - span / 2 + span * (edge - 100e-9) / ramp_time
let threshold_error_mv = abs(vid_flip - vref_diff) * 1000
echo "threshold_error_mv = $&threshold_error_mv"

* The decision is timed 2 mV past the measured flip point, so the threshold error does not
* eat into the overdrive. Strobes at 10, 30 and 50 ns.
set flip_value = "$&vid_flip"
alterparam vtest = $flip_value
reset
tran 0.05n 100n
meas tran t_stb when v(stb) = 'vdd/2' rise=3
meas tran t_q when v(q) = 'vdd/2' rise=1 td=45n
let decision_ns = (t_q - t_stb) * 1e9
echo "decision_ns = $&decision_ns"
.endc
.end

gain stage G with its quantizer load, gain and common-mode loop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/gain_stage.spice
.include ../spice/ladder.spice
.include ../spice/comparator.spice
.include ../spice/quantizer.spice
.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u

* supplies and references
VDD vdd 0 {vdd}
VDDG vddg 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VREFP refp_src 0 {vrefp}
RREFP refp_src vrefp 50
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm 50
IREF 0 iref {iref}
RIREF iref 0 10meg
CIREF iref 0 1p

* bias and ladder
XBIAS vdd 0 iref pd ibota ibg ibq bias
VOTA ibota 0 0.9
XLAD vdd 0 vrefp vcm pd pdb t0 t1 t2 t3 t4 t5 t6 ladder

* input from the second integrator, 1.3 V common mode
VINP inp 0 dc 1.3 ac 0.5
VINN inn 0 dc 1.3 ac -0.5 

* The CMFB loop runs inside the block, so the probe sits in series with the reference input.
* With matched sense and reference devices, the loop gain is T = H / (1 - H), H being vocm / vcmref.
VPROBE t3 vcmref dc 0 ac 1

XG vddg 0 inp inn outp outn vcmref ibg pd pdb gain_stage

* p1 load: Cf through its switch, wire, the quantizer
RSWP outp cfp 400
RSWN outn cfn 400
XCFP cfp vcm sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ about 0.21 pF
XCFN cfn vcm sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ about 0.21 pF
CWP outp 0 30f
CWN outn 0 30f
XQ vdd 0 outp outn t0 t1 t2 t3 t4 t5 t6 stb ibq pd d0 d1 d2 d3 d4 d5 d6 quantizer
VSTB stb 0 0
CD0 d0 0 30f
CD1 d1 0 30f
CD2 d2 0 30f
CD3 d3 0 30f
CD4 d4 0 30f
CD5 d5 0 30f
CD6 d6 0 30f

.control
op
let vocm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(t3))
let supply_ua = -1e6 * i(VDDG)
echo "vocm_error_mv = $&vocm_error_mv"
echo "gain_supply_ua = $&supply_ua"

* differential response
alter VPROBE ac = 0
ac dec 20 1k 1g
let gd = v(outp) - v(outn)
meas ac gain find vm(gd) at=1k
let gmag = vm(gd)
meas ac bw_hz when gmag = 'gain/sqrt(2)' fall=1
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"

* common-mode loop
alter VPROBE ac = 1
alter VINP ac = 0
alter VINN ac = 0
ac dec 40 1k 10g
let h = ((v(outp) + v(outn)) / 2) / v(vcmref)
let t = h / (1 - h)
let tmag = vm(t)
let tph = 180 / pi * cph(t)
meas ac cmfb_ugf_hz when tmag = 1 fall=1
meas ac cmfb_phase find tph when tmag = 1 fall=1
let cmfb_phase_margin_deg = 180 + cmfb_phase
echo "cmfb_phase_margin_deg = $&cmfb_phase_margin_deg"
let cmfb_ugf_mhz = cmfb_ugf_hz / 1e6
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
.endc
.end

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

* Probe in series with the reference input, for the H / (1 - H) estimate only
VPROBE t3 vcmref dc 0 ac 0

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

* replicas of the controlled loads
* They copy the terminal voltages of XMLP1, because the extracted netlist renumbers devices, with
* the gate 1 mV above and below PB. The kit's BSIM gm is about 0.5 % above the terminal
* transconductance, which the source and drain resistance lowers, and at a loop gain near 100 that
* error alone lifted T by 5 dB at low frequency. The difference of the two currents has it right.
* Their source is a copy of VDDG, so that G's supply current leaves them out.
ERS rs 0 vddg 0 1
ERG rg 0 xg.pb 0 1
VGU rgu rg 1m
VGD rgd rg -1m
ERDU rdu 0 outp 0 1
ERDD rdd 0 outp 0 1
XRLU rdu rgu rs rs sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMLP1
XRLD rdd rgd rs rs sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMLP1

* common-mode loop, broken at the controlled loads
* The current that PB sets in XMLP1 and XMLN1 is cancelled and replaced by one set by VCT. The
* cancelling sources see only the ac part of PB, so the operating point keeps its loop. Each
* current has a gm part and a part through the loads' gate-to-drain transcapacitance (about
* 14 fF), which alone read the margin 0.9 deg high against double injection.
* With the kit's mismatch models each replica draws a threshold offset of about 2 mV, against the
* 2 mV between their gates, so the sources no longer cancel the current of XMLP1 and XMLN1. The
* margin then reads anything from 20 to 125 deg, or finds no crossover, from sample to sample. No
* row reads it with samples.
VCT cmt 0 dc 0 ac 0
EAC ac 0 xg.pb 0 1
CAC ac hp 1
RAC hp 0 1k
GCXP 0 outp hp 0 0
GCXN 0 outn hp 0 0
GTXP outp 0 cmt 0 0
GTXN outn 0 cmt 0 0
ECX cx 0 hp 0 1
VCX cx cxc 0
CCX cxc 0 1f
FCXP outp 0 VCX 0
FCXN outn 0 VCX 0
ETX tx 0 cmt 0 1
VTX tx txc 0
CTX txc 0 1f
FTXP 0 outp VTX 0
FTXN 0 outn VTX 0

.control
op
let vocm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(t3))
let supply_ua = -1e6 * i(VDDG)
echo "vocm_error_mv = $&vocm_error_mv"
echo "gain_supply_ua = $&supply_ua"
let gm_load = (i(ERDD) - i(ERDU)) / 2m
set gml = $&gm_load
let cdg_load = -@m.xrlu.msky130_fd_pr__pfet_01v8[cdg]
set cdgl = $&cdg_load

* differential response
ac dec 20 1k 1g
let gd = v(outp) - v(outn)
meas ac gain find vm(gd) at=1k
let gmag = vm(gd)
meas ac bw_hz when gmag = 'gain/sqrt(2)' fall=1
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"

* common-mode return ratio, T = -v(pb) / v(cmt)
alter VINP ac = 0
alter VINN ac = 0
alter GCXP gain = $gml
alter GCXN gain = $gml
alter GTXP gain = $gml
alter GTXN gain = $gml
alter CCX c = $cdgl
alter CTX c = $cdgl
alter FCXP gain = 1
alter FCXN gain = 1
alter FTXP gain = 1
alter FTXN gain = 1
alter VCT acmag = 1
ac dec 40 1k 10g
* The phase is wrapped into -180 to +180 degrees, so that a turn of the unwrapped phase below
* the crossover can't shift the margin.
let t = -v(xg.pb)
let tmag = vm(t)
let tph = 180 / pi * ph(t)
let tphw = tph - 360 * floor((tph + 180) / 360)
meas ac cmfb_ugf_hz when tmag = 1 fall=last
meas ac cmfb_phase find tphw at=cmfb_ugf_hz
meas ac cmfb_dc_gain_db find vdb(t) at=1k
let cmfb_phase_margin_deg = 180 - abs(cmfb_phase)
echo "cmfb_phase_margin_deg = $&cmfb_phase_margin_deg"
let cmfb_ugf_mhz = cmfb_ugf_hz / 1e6
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"

* old estimate through the reference input, which assumes matched sense and reference paths
alter GCXP gain = 0
alter GCXN gain = 0
alter GTXP gain = 0
alter GTXN gain = 0
alter FCXP gain = 0
alter FCXN gain = 0
alter FTXP gain = 0
alter FTXN gain = 0
alter VCT acmag = 0
alter VPROBE acmag = 1
ac dec 40 1k 10g
let h = ((v(outp) + v(outn)) / 2) / v(vcmref)
let tp = h / (1 - h)
let tpmag = vm(tp)
let tpph = 180 / pi * cph(tp)
meas ac probe_ugf_hz when tpmag = 1 fall=1
meas ac probe_phase find tpph when tpmag = 1 fall=1
let cmfb_probe_phase_margin_deg = 180 + probe_phase
echo "cmfb_probe_phase_margin_deg = $&cmfb_probe_phase_margin_deg"
.endc
.end

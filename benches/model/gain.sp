gain stage G with its quantizer load, differential gain and output offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.spice
.include ../../spice/gain_stage.spice
.include ../../spice/ladder.spice
.include ../../spice/comparator.spice
.include ../../spice/quantizer.spice
.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u

* supplies and references
VDD vdd 0 {vdd}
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

* input at y2's level, 1.3 V
VINP inp 0 dc 1.3 ac 0.5
VINN inn 0 dc 1.3 ac -0.5
XG vdd 0 inp inn outp outn t3 ibg pd pdb gain_stage

* p1 load: Cf through its switch, wire, the quantizer
RSWP outp cfp 400
RSWN outn cfn 400
XCFP cfp vcm sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCFN cfn vcm sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
CWP outp 0 30f
CWN outn 0 30f
XQ vdd 0 outp outn t0 t1 t2 t3 t4 t5 t6 stb ibq pd d0 d1 d2 d3 d4 d5 d6 quantizer
VSTB stb 0 0

.control
set num_threads=1
set numdgt=12
op
let vout = v(outp) - v(outn)
echo "out_offset_v = $&vout"
ac lin 1 1k 1k
let gd = v(outp) - v(outn)
let g = vm(gd)
echo "g = $&g"
.endc
.end

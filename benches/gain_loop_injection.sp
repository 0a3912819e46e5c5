gain stage G common-mode loop by double injection at PB, schematic only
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
VINP inp 0 1.3
VINN inn 0 1.3

* The controlled loads are moved out of G: its own XMLP1 and XMLN1 are scaled to nothing in the
* control section, and these copies take their place with their gates on PBL, a net of the deck.
* The loop is then split between PB and PBL, which a schematic run can reach by device name.
XG vddg 0 inp inn outp outn t3 ibg pd pdb gain_stage
XLP1 outp pbl vddg vddg sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMLP1
XLN1 outn pbl vddg vddg sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMLN1

* injection between the CMFB diode (return) and the load gates (forward)
VINJ xg.pb pbl dc 0 ac 0
IINJ 0 pbl dc 0 ac 0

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
alter @m.xg.xmlp1.msky130_fd_pr__pfet_01v8[m] = 1e-9
alter @m.xg.xmln1.msky130_fd_pr__pfet_01v8[m] = 1e-9
op
let vocm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(t3))
echo "vocm_error_mv = $&vocm_error_mv"

* voltage injection
alter VINJ acmag = 1
ac dec 40 1k 10g

* current injection
alter VINJ acmag = 0
alter IINJ acmag = 1
ac dec 40 1k 10g

* Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(xg.pb) / ac1.v(pbl)
let iv = ac2.i(vinj)
let ti = -iv / (1 + iv)
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = vm(t)
let tph = 180 / pi * ph(t)
let tphw = tph - 360 * floor((tph + 180) / 360)
meas ac cmfb_ugf_hz when tmag = 1 fall=last
meas ac cmfb_phase find tphw at=cmfb_ugf_hz
meas ac cmfb_dc_gain_db find vdb(t) at=1k
let cmfb_injection_phase_margin_deg = 180 - abs(cmfb_phase)
echo "cmfb_injection_phase_margin_deg = $&cmfb_injection_phase_margin_deg"
let cmfb_ugf_mhz = cmfb_ugf_hz / 1e6
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
.endc
.end

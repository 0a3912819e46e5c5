gain stage G start-up from PD falling, with the bias block and the ladder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/gain_stage.spice
.include ../spice/ladder.spice
.include ../spice/comparator.spice
.include ../spice/quantizer.spice
.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
.param t_release=200n
.param t_stop=3u

* supplies and references
VDD vdd 0 {vdd}
VDDG vddg 0 {vdd}
VREFP refp_src 0 {vrefp}
RREFP refp_src vrefp 50
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm 50
IREF 0 iref {iref}
RIREF iref 0 10meg
CIREF iref 0 1p

* PD falls with a 1 ns edge
VPD pd 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
VPDB pdb 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})

* bias and ladder
XBIAS vdd 0 iref pd ibota ibg ibq bias
VOTA ibota 0 0.9
XLAD vdd 0 vrefp vcm pd pdb t0 t1 t2 t3 t4 t5 t6 ladder

* input held at the second integrator's 1.3 V
VINP inp 0 1.3
VINN inn 0 1.3

XG vddg 0 inp inn outp outn t3 ibg pd pdb gain_stage

* p1 load: Cf through its switch, wire, the quantizer
RSWP outp cfp 400
RSWN outn cfn 400
XCFP cfp vcm sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCFN cfn vcm sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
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

* Trapezoidal integration rings in the supply current from step to step, by 10 % here.
.option method=gear
.tran 1n {t_stop}
.control
save i(VDDG) v(outp) v(outn) v(t3)
run
let t_release = 200e-9
let t_stop = 3e-6
let ig = -i(VDDG)
meas tran i_final avg ig from=2.8u to=3u
let final_ua = i_final * 1e6
echo "final_ua = $&final_ua"

* last time the current is outside 5 % of its final value
let outside = abs(ig - i_final) gt 0.05 * i_final
let t_outside = time * outside
let startup_ns = (vecmax(t_outside) - t_release) * 1e9
echo "startup_ns = $&startup_ns"

meas tran vocm_end avg v(outp) from=2.8u to=3u
.endc
.end

OTA open-loop gain, unity-gain frequency, feedback factor and noise in the integrating phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.spice
.include ../../spice/bootstrap_switch.spice
.include ../../spice/ota.spice

.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u

* supplies and references
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
IREF 0 iref {iref}
RIREF iref 0 10meg
CIREF iref 0 1p
XB vdd 0 iref pd ib ibg ibq bias
RG vdd ibg 50k
VCMS vcms 0 {vcm}
RCM vcms vcm 50
VRPS vrps 0 {vrefp}
RRP vrps vrp 50

* OTA with the p2 load: Ci across, Cs from the summing nodes through the closed top-plate switches
XDUT vdd 0 inp inn outp outn ib vcm lo hi hi lo rst rstb pd pdb ota
XCIP1 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIP2 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIP3 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIP4 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIP5 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIP6 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN1 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN2 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN3 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN4 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN5 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN6 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XSWP topp lo sump vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSWN topn lo sumn vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCSP1 topp vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP2 topp vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP3 topp vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP4 topp vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP5 topp vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP6 topp vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP7 topp vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN1 topn vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN2 topn vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN3 topn vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN4 topn vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN5 topn vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN6 topn vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN7 topn vrp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
CWSP sump 0 50f
CWSN sumn 0 50f
CWOP outp 0 50f
CWON outn 0 50f

* operating point
* As in the loop-gain deck: the summing nodes and the CMFB node reach their DC level through
* inductors that are open at every frequency of interest, and the closed CMFB switch has its
* gate at VCM + VDD.
EDP dcp 0 value={v(outn) + v(vrp) - v(vcm)}
EDN dcn 0 value={v(outp) + v(vrp) - v(vcm)}
LDP dcp sump 1e12
LDN dcn sumn 1e12
BSV 0 srv I={1u*tanh(1000*((v(outp)+v(outn))/2 - v(vcm)))}
RSV srv 0 10meg
LSV srv xdut.ctl 1e12
EBA xdut.gatecm 0 value={v(vcm) + v(vdd)}

* differential probes, summing node to input
VPP sump inp dc 0 ac 0
VPN sumn inn dc 0 ac 0
IPP 0 inp dc 0 ac 0
IPN 0 inn dc 0 ac 0

.control
set noaskquit
op

* voltage injection
alter vpp acmag=0.5
alter vpn acmag=-0.5
ac dec 20 100 3g

* current injection
alter vpp acmag=0
alter vpn acmag=0
alter ipp acmag=0.5
alter ipn acmag=-0.5
ac dec 20 100 3g

* open-loop gain A, loop gain T and the feedback factor T/A at 100 Hz
let tv = -(ac1.v(sump) - ac1.v(sumn))/(ac1.v(inp) - ac1.v(inn))
let id = ac2.i(vpp) - ac2.i(vpn)
let ti = -id/(1 + id)
let t = (tv*ti - 1)/(tv + ti + 2)
let a = (ac1.v(outp) - ac1.v(outn))/(ac1.v(inp) - ac1.v(inn))
let adb = db(a)
meas ac gbw when adb=0 fall=last
meas ac gain_mag find vm(a) at=100
meas ac loop_mag find vm(t) at=100
let beta = loop_mag/gain_mag
echo "ota_gain = $&gain_mag"
echo "ota_gbw_hz = $&gbw"
echo "feedback_factor = $&beta"

* thermal output noise, differential, above the flicker corner
alter ipp acmag=0
alter ipn acmag=0
noise v(outp, outn) vpp dec 20 1meg 10g
* the integrated noise is the current plot
echo "ota_noise_out_v = $&onoise_total"
.endc
.end

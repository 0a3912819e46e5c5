OTA slew rate on a large p2 step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.spice
.include ../../spice/bootstrap_switch.spice
.include ../../spice/ota.spice

.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
.param tp2=100n step=1.2

* supplies and references
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
IREF 0 iref {iref}
RIREF iref 0 10meg
CIREF iref 0 1p
XB vdd 0 iref pd ib ibg ibq bias
RG vdd ibg 50k
VCMS vcms 0 {vcm}
RCM vcms vcm 50
VRPS vrps 0 {vrefp}
RRP vrps vrp 50

* phases
VP1 p1 0 pwl(0 0 5n 0 6n {vdd} 94n {vdd} 95n 0)
VP1B p1b 0 pwl(0 {vdd} 5n {vdd} 6n 0 94n 0 95n {vdd})
VP2 p2 0 pwl(0 0 {tp2} 0 {tp2+1n} {vdd} 200n {vdd})
VP2B p2b 0 pwl(0 {vdd} {tp2} {vdd} {tp2+1n} 0 200n 0)

* OTA with its p2 load
XDUT vdd 0 sump sumn outp outn ib vcm p1 p1b p2 p2b rst rstb pd pdb ota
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
XCSP1 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP2 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP3 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP4 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP5 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP6 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSP7 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN1 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN2 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN3 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN4 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN5 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN6 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCSN7 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XTRP topp p1b vrp vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTRN topn p1b vrp vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTSP topp p2b sump vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTSN topn p2b sumn vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
CWSP sump 0 50f
CWSN sumn 0 50f
CWOP outp 0 50f
CWON outn 0 50f
CWTP topp 0 40f
CWTN topn 0 40f

* bottom-plate step of the full DAC swing and more, through a switch-like 200 ohm
VBP bps 0 pwl(0 {vcm} {tp2} {vcm} {tp2+1n} {vcm+step/2})
VBN bns 0 pwl(0 {vcm} {tp2} {vcm} {tp2+1n} {vcm-step/2})
RBP bps botp 200
RBN bns botn 200

* initial charge, as in the settling deck
EDP dcp 0 value={v(outn) + v(vrp) - v(vcm)}
EDN dcn 0 value={v(outp) + v(vrp) - v(vcm)}
RDP dcp sump 1g
RDN dcn sumn 1g
ESV srv 0 value={v(ib) + 0.5*tanh(100*((v(outp)+v(outn))/2 - v(vcm)))}
RSV srv xdut.ctl 10meg
RCAP xdut.csap vcm 1g
RCAN xdut.csan vcm 1g
RCBP xdut.csbp ib 1g
RCBN xdut.csbn ib 1g

.control
set noaskquit
save outp outn
tran 0.1n 200n 0 0.1n
let vod = v(outp) - v(outn)
let slope = abs(deriv(vod))
meas tran slew_max max slope from=100n to=190n
meas tran vstart find vod at=99n
meas tran vfinal find vod at=198n
let slew = slew_max/1e6
let swing = vfinal - vstart
echo "ota_slew_v_per_us = $&slew"
echo "ota_step_v = $&swing"
.endc
.end

OTA settling of one p2 integration step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/bootstrap_switch.spice
.include ../spice/ota.spice

.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
.param tp2=100n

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

* phases, p2 held long enough to give a true final value
VP1 p1 0 pwl(0 0 5n 0 6n {vdd} 94n {vdd} 95n 0)
VP1B p1b 0 pwl(0 {vdd} 5n {vdd} 6n 0 94n 0 95n {vdd})
VP2 p2 0 pwl(0 0 {tp2} 0 {tp2+1n} {vdd} 400n {vdd})
VP2B p2b 0 pwl(0 {vdd} {tp2} {vdd} {tp2+1n} 0 400n 0)

* OTA with its p2 load
XDUT vdd 0 sump sumn outp outn ib vcm p1 p1b p2 p2b rst rstb pd pdb ota
XCIP1 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP2 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP3 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP4 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP5 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP6 sump outn sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN1 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN2 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN3 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN4 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN5 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN6 sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCSP1 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP2 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP3 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP4 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP5 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP6 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP7 topp botp sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN1 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN2 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN3 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN4 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN5 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN6 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN7 topn botn sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XTRP topp p1b vrp vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ top plate to VREFP in p1
XTRN topn p1b vrp vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ top plate to VREFP in p1
XTSP topp p2b sump vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ top plate to the summing node in p2
XTSN topn p2b sumn vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ top plate to the summing node in p2
CWSP sump 0 50f
CWSN sumn 0 50f
CWOP outp 0 50f
CWON outn 0 50f
CWTP topp 0 40f
CWTN topn 0 40f

* DAC step on the bottom plates, 0.2 V differential, through a switch-like 200 ohm
VBP bps 0 pwl(0 {vcm} {tp2} {vcm} {tp2+1n} {vcm+0.1})
VBN bns 0 pwl(0 {vcm} {tp2} {vcm} {tp2+1n} {vcm-0.1})
RBP bps botp 200
RBN bns botn 200

* initial charge
* The summing nodes, the CMFB node and the CMFB sampling capacitors only hold charge, so the
* operating point reaches them through resistors whose time constants are far beyond the run.
* The CMFB node gets 10 Mohm because switch leakage at 125 C would drop volts across more.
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
save outp outn sump sumn
tran 0.05n 400n 0 0.05n
let vod = v(outp) - v(outn)
meas tran vstart find vod at=99n
meas tran vfinal find vod at=398n
* the band is 0.1 % of the step, which is the final value since the output starts at zero
let band = 1e-3*abs(vfinal - vstart)
let err = abs(vod - vfinal) - band
meas tran tsettle when err=0 cross=last from=100n to=398n
let cmo = 0.5*(v(outp) + v(outn))
meas tran outcm find cmo at=398n
let settle = (tsettle - 100n)*1e9
let stepmv = (vfinal - vstart)*1e3
echo "settle_ns = $&settle"
echo "step_mv = $&stepmv"
.endc
.end

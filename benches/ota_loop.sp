OTA loop gain in the integrating (p2) and holding (p1) phases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/bootstrap_switch.spice
.include ../spice/ota.spice

.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u

* supplies and references
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0

* p2: integrating, Cs on the summing nodes
IREF2 0 iref2 {iref}
RIREF2 iref2 0 10meg
CIREF2 iref2 0 1p
XB2 vdd 0 iref2 pd ib2 ibg2 ibq2 bias
RG2 vdd ibg2 50k
VCM2 vcms2 0 {vcm}
RCM2 vcms2 vcm2 50
VRP2 vrps2 0 {vrefp}
RRP2 vrps2 vrp2 50
XDUT2 vdd 0 inp2 inn2 outp2 outn2 ib2 vcm2 lo hi hi lo rst rstb pd pdb ota
XCIP21 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP22 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP23 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP24 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP25 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP26 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN21 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN22 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN23 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN24 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN25 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN26 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XSWP2 topp2 lo sump2 vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ closed p2 switch
XSWN2 topn2 lo sumn2 vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ closed p2 switch
XCSP21 topp2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP22 topp2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP23 topp2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP24 topp2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP25 topp2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP26 topp2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSP27 topp2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN21 topn2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN22 topn2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN23 topn2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN24 topn2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN25 topn2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN26 topn2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
XCSN27 topn2 vrp2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ Cs = 7 x 400 fF
CWSP2 sump2 0 50f
CWSN2 sumn2 0 50f
CWOP2 outp2 0 50f
CWON2 outn2 0 50f

* p1: holding, summing nodes open, Cs2 on the outputs
IREF1 0 iref1 {iref}
RIREF1 iref1 0 10meg
CIREF1 iref1 0 1p
XB1 vdd 0 iref1 pd ib1 ibg1 ibq1 bias
RG1 vdd ibg1 50k
VCM1 vcms1 0 {vcm}
RCM1 vcms1 vcm1 50
VRP1 vrps1 0 {vrefp}
RRP1 vrps1 vrp1 50
XDUT1 vdd 0 inp1 inn1 outp1 outn1 ib1 vcm1 hi lo lo hi rst rstb pd pdb ota
XCIP11 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP12 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP13 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP14 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP15 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIP16 sump1 outn1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN11 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN12 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN13 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN14 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN15 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XCIN16 sumn1 outp1 sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 9.33 pF in six units
XSWP1 topp1 hi sump1 vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ open p2 switch
XSWN1 topn1 hi sumn1 vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ open p2 switch
RTOPP1 topp1 vrp1 1g
RTOPN1 topn1 vrp1 1g
XCS2P1 outp1 vrp1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ Cs2 = 1.0 pF
XCS2N1 outn1 vrp1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ Cs2 = 1.0 pF
CWSP1 sump1 0 50f
CWSN1 sumn1 0 50f
CWOP1 outp1 0 50f
CWON1 outn1 0 50f

* operating point
* The summing nodes and the CMFB node only hold charge, so each gets its DC level through a
* huge inductor that is open at every frequency of interest. The CMFB capacitors are treated
* as continuous, connected as in the phase, and every closed bootstrap switch has its gate at
* IN + VDD, because a switch held on at DC has no boost.
EDP2 dcp2 0 value={v(outn2) + v(vrp2) - v(vcm2)}
EDN2 dcn2 0 value={v(outp2) + v(vrp2) - v(vcm2)}
LDP2 dcp2 sump2 1e12
LDN2 dcn2 sumn2 1e12
BSV2 0 srv2 I={1u*tanh(1000*((v(outp2)+v(outn2))/2 - v(vcm2)))}
RSV2 srv2 0 10meg
LSV2 srv2 xdut2.ctl 1e12
EBA2 xdut2.gatecm 0 value={v(vcm2) + v(vdd)}
EDP1 dcp1 0 value={v(outn1) + v(vrp1) - v(vcm1)}
EDN1 dcn1 0 value={v(outp1) + v(vrp1) - v(vcm1)}
LDP1 dcp1 sump1 1e12
LDN1 dcn1 sumn1 1e12
BSV1 0 srv1 I={1u*tanh(1000*((v(outp1)+v(outn1))/2 - v(vcm1)))}
RSV1 srv1 0 10meg
LSV1 srv1 xdut1.ctl 1e12
EBA1P xdut1.gatep 0 value={v(outp1) + v(vdd)}
EBA1N xdut1.gaten 0 value={v(outn1) + v(vdd)}

* folding source replicas
* Each copies the terminal voltages of one folding source, so that its gm is the DUT's own
* without a device name, which an extracted netlist does not keep.
ERG2 rg2 0 xdut2.ctl 0 1
ERD2 rd2 0 xdut2.foldp 0 1
XRF2 rd2 rg2 vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=1 nf=20 ad=29 as=29 pd=205.8 ps=205.8 $ as XMPFP
ERG1 rg1 0 xdut1.ctl 0 1
ERD1 rd1 0 xdut1.foldp 0 1
XRF1 rd1 rg1 vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=1 nf=20 ad=29 as=29 pd=205.8 ps=205.8 $ as XMPFP

* differential loop probes, summing node to input
VPP2 sump2 inp2 dc 0 ac 0
VPN2 sumn2 inn2 dc 0 ac 0
IPP2 0 inp2 dc 0 ac 0
IPN2 0 inn2 dc 0 ac 0
VPP1 sump1 inp1 dc 0 ac 0
VPN1 sumn1 inn1 dc 0 ac 0
IPP1 0 inp1 dc 0 ac 0
IPN1 0 inn1 dc 0 ac 0

* common-mode loop, broken at the transconductance of the folding sources
* The CMFB loop lies inside the OTA, so its return ratio is taken against the gm of the
* folding sources. Their current set by the control node is cancelled and replaced by one
* set by a test source.
* The cancelling sources see only the ac part of the control node, so the DC operating point
* keeps its common-mode loop.
VCT cmt 0 dc 0 ac 0
EAC2 ac2 0 xdut2.ctl 0 1
CAC2 ac2 hp2 1
RAC2 hp2 0 1k
EAC1 ac1 0 xdut1.ctl 0 1
CAC1 ac1 hp1 1
RAC1 hp1 0 1k
GCXP2 0 xdut2.foldp hp2 0 0
GCXN2 0 xdut2.foldn hp2 0 0
GTXP2 xdut2.foldp 0 cmt 0 0
GTXN2 xdut2.foldn 0 cmt 0 0
GCXP1 0 xdut1.foldp hp1 0 0
GCXN1 0 xdut1.foldn hp1 0 0
GTXP1 xdut1.foldp 0 cmt 0 0
GTXN1 xdut1.foldn 0 cmt 0 0

.control
set noaskquit
op
set gm2 = $&@m.xrf2.msky130_fd_pr__pfet_01v8[gm]
set gm1 = $&@m.xrf1.msky130_fd_pr__pfet_01v8[gm]

* voltage injection, differential
alter vpp2 acmag=1
alter vpn2 acmag=-1
alter vpp1 acmag=1
alter vpn1 acmag=-1
ac dec 20 100 3g

* current injection, differential
alter vpp2 acmag=0
alter vpn2 acmag=0
alter vpp1 acmag=0
alter vpn1 acmag=0
alter ipp2 acmag=1
alter ipn2 acmag=-1
alter ipp1 acmag=1
alter ipn1 acmag=-1
ac dec 20 100 3g

* common-mode return ratio
alter ipp2 acmag=0
alter ipn2 acmag=0
alter ipp1 acmag=0
alter ipn1 acmag=0
alter gcxp2 gain=$gm2
alter gcxn2 gain=$gm2
alter gtxp2 gain=$gm2
alter gtxn2 gain=$gm2
alter gcxp1 gain=$gm1
alter gcxn1 gain=$gm1
alter gtxp1 gain=$gm1
alter gtxn1 gain=$gm1
alter vct acmag=1
ac dec 20 100 3g

* loop gains, T = (Tv Ti - 1) / (Tv + Ti + 2)
* Voltages and currents are taken differentially, because a drawn OTA is not exactly
* symmetric and the common mode it leaves on one input would swamp that input's share.
let tv2 = -(ac1.v(sump2) - ac1.v(sumn2))/(ac1.v(inp2) - ac1.v(inn2))
let id2 = (ac2.i(vpp2) - ac2.i(vpn2))/2
let ti2 = -id2/(1 + id2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv1 = -(ac1.v(sump1) - ac1.v(sumn1))/(ac1.v(inp1) - ac1.v(inn1))
let id1 = (ac2.i(vpp1) - ac2.i(vpn1))/2
let ti1 = -id1/(1 + id1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tc2 = -v(xdut2.ctl)
let tc1 = -v(xdut1.ctl)
let a2 = (ac1.v(outp2) - ac1.v(outn2))/(ac1.v(inp2) - ac1.v(inn2))

let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let c2db = db(tc2)
let c2ph = 180/pi*cph(tc2)
let c1db = db(tc1)
let c1ph = 180/pi*cph(tc1)
let a2db = db(a2)

meas ac ugf_p2 when t2db=0 fall=last
meas ac ph_p2 find t2ph at=ugf_p2
meas ac ugf_p1 when t1db=0 fall=last
meas ac ph_p1 find t1ph at=ugf_p1
meas ac ugf_cm_p2 when c2db=0 fall=last
meas ac cph_p2 find c2ph at=ugf_cm_p2
meas ac ugf_cm_p1 when c1db=0 fall=last
meas ac cph_p1 find c1ph at=ugf_cm_p1
meas ac gbw_p2 when a2db=0 fall=last
meas ac dcg find a2db at=100
meas ac dcl_p1 find t1db at=100

let pm_p2 = 180 + ph_p2
let pm_p1 = 180 + ph_p1
let cm_p2 = 180 + cph_p2
let cm_p1 = 180 + cph_p1
let pm = min(pm_p1, pm_p2)
let cm = min(cm_p1, cm_p2)
let ugf_p2_mhz = ugf_p2/1e6
let ugf_p1_mhz = ugf_p1/1e6
let ugf_cm_p2_mhz = ugf_cm_p2/1e6
let ugf_cm_p1_mhz = ugf_cm_p1/1e6
let gbw_p2_mhz = gbw_p2/1e6
echo "phase_margin_deg = $&pm"
echo "cmfb_phase_margin_deg = $&cm"
echo "pm_p2_deg = $&pm_p2"
echo "pm_p1_deg = $&pm_p1"
echo "cmfb_pm_p2_deg = $&cm_p2"
echo "cmfb_pm_p1_deg = $&cm_p1"
echo "ugf_p2_mhz = $&ugf_p2_mhz"
echo "ugf_p1_mhz = $&ugf_p1_mhz"
echo "ugf_cm_p2_mhz = $&ugf_cm_p2_mhz"
echo "ugf_cm_p1_mhz = $&ugf_cm_p1_mhz"
echo "gbw_p2_mhz = $&gbw_p2_mhz"
echo "dc_gain_db = $&dcg"
echo "loop_gain_p1_db = $&dcl_p1"
.endc
.end

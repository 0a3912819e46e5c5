OTA loop gain in the integrating (p2) and holding (p1) phases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/bootstrap_switch.spice
.include ../spice/and2.spice
.include ../spice/ota.spice
.include ../spice/feedback_dac.spice
.include ../spice/passive_integrator.spice

.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
* thermometer code of the DAC in p2, and the trim code
.param code=4 trim=3

* first integrator without its OTA, so that the loop can be opened at the summing nodes
* Every device, phase and wire load is that of active_integrator.
.subckt integrator_network VDD VSS SUMP SUMN Y1P Y1N VINP VINN VREFP VREFN VCM
+ P1 P1B P1EB P2 P2B P2EB RST RSTB D0 D1 D2 D3 D4 D5 D6

* integrating capacitors
XCIP0 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIP1 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIP2 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIP3 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIP4 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIP5 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN0 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN1 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN2 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN3 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN4 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
XCIN5 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74

* unit capacitors
XCUP0 TOPP BOTP0 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUP1 TOPP BOTP1 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUP2 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUP3 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUP4 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUP5 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUP6 TOPP BOTP6 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUN0 TOPN BOTN0 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUN1 TOPN BOTN1 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUN2 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUN3 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUN4 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUN5 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCUN6 TOPN BOTN6 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99

* input sampling
XBIP VDD VSS P1 P1B VINP GIP bootstrap_switch
XBIN VDD VSS P1 P1B VINN GIN bootstrap_switch
XSIP0 VINP GIP BOTP0 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIP1 VINP GIP BOTP1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIP2 VINP GIP BOTP2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIP3 VINP GIP BOTP3 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIP4 VINP GIP BOTP4 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIP5 VINP GIP BOTP5 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIP6 VINP GIP BOTP6 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIN0 VINN GIN BOTN0 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIN1 VINN GIN BOTN1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIN2 VINN GIN BOTN2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIN3 VINN GIN BOTN3 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIN4 VINN GIN BOTN4 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIN5 VINN GIN BOTN5 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSIN6 VINN GIN BOTN6 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* top plates
XMTRP TOPP P1EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTRN TOPN P1EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTSP TOPP P2EB SUMP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTSN TOPN P2EB SUMN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input DAC
XDACA VDD VSS VREFP VREFN P2 P2B D0 D1 D2 D3 D4 D5 D6
+ BOTP0 BOTP1 BOTP2 BOTP3 BOTP4 BOTP5 BOTP6 BOTN0 BOTN1 BOTN2 BOTN3 BOTN4 BOTN5 BOTN6 feedback_dac

* reset
XMRSP SUMP RSTB VREFP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRSN SUMN RSTB VREFP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBR1 VDD VSS R1 R1B VCM GR1 bootstrap_switch
XBR2 VDD VSS R2 R2B VCM GR2 bootstrap_switch
XSROP1 VCM GR1 Y1P VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSRON1 VCM GR1 Y1N VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSROP2 VCM GR2 Y1P VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSRON2 VCM GR2 Y1N VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGR1 VDD VSS RST P1 R1 R1B and2
XGR2 VDD VSS RST P2 R2 R2B and2

* wiring
CW1 SUMP VSS 50f
CW2 SUMN VSS 50f
CW3 Y1P VSS 80f
CW4 Y1N VSS 80f
CW5 TOPP VSS 40f
CW6 TOPN VSS 40f
CW7 GIP VSS 10f
CW8 GIN VSS 10f
CW9 GR1 VSS 3f
CW10 GR2 VSS 3f
.ends integrator_network

* supplies, references and codes
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
VINS vins 0 {vcm}
VLCS vlcs 0 {(vrefp + vcm)/2}
VD0 d0 0 {code > 0 ? vdd : 0}
VD1 d1 0 {code > 1 ? vdd : 0}
VD2 d2 0 {code > 2 ? vdd : 0}
VD3 d3 0 {code > 3 ? vdd : 0}
VD4 d4 0 {code > 4 ? vdd : 0}
VD5 d5 0 {code > 5 ? vdd : 0}
VD6 d6 0 {code > 6 ? vdd : 0}
VT0 trim0 0 {trim - 2*floor(trim/2) > 0 ? vdd : 0}
VT1 trim1 0 {floor(trim/2) - 2*floor(trim/4) > 0 ? vdd : 0}
VT2 trim2 0 {floor(trim/4) > 0 ? vdd : 0}

* p2: integrating, the unit capacitors on the summing nodes, their bottom plates on the DAC
IREF2 0 iref2 {iref}
RIREF2 iref2 0 10meg
CIREF2 iref2 0 1p
XB2 vdd 0 iref2 pd ib2 ibg2 ibq2 bias
RG2 vdd ibg2 50k
VCM2 vcms2 0 {vcm}
RCM2 vcms2 vcm2 50
VRP2 vrps2 0 {vrefp}
RRP2 vrps2 vrp2 50
VRN2 vrns2 0 {vrefn}
RRN2 vrns2 vrn2 50
RINP2 vins vinp2 50
RINN2 vins vinn2 50
XDUT2 vdd 0 inp2 inn2 outp2 outn2 ib2 vcm2 lo hi hi lo rst rstb pd pdb ota
XNET2 vdd 0 sump2 sumn2 outn2 outp2 vinp2 vinn2 vrp2 vrn2 vcm2 lo hi hi hi lo lo rst rstb
+ d0 d1 d2 d3 d4 d5 d6 integrator_network
XINT22 vdd 0 outn2 outp2 gop2 gon2 vlc2 vrp2 vrn2 vcm2 lo hi lo hi hi lo hi lo rst rstb
+ d0 d1 d2 d3 d4 d5 d6 trim0 trim1 trim2 y2p2 y2n2 passive_integrator

* p1: holding, the summing nodes open, Cs2 and its boost circuits on y1
IREF1 0 iref1 {iref}
RIREF1 iref1 0 10meg
CIREF1 iref1 0 1p
XB1 vdd 0 iref1 pd ib1 ibg1 ibq1 bias
RG1 vdd ibg1 50k
VCM1 vcms1 0 {vcm}
RCM1 vcms1 vcm1 50
VRP1 vrps1 0 {vrefp}
RRP1 vrps1 vrp1 50
VRN1 vrns1 0 {vrefn}
RRN1 vrns1 vrn1 50
RINP1 vins vinp1 50
RINN1 vins vinn1 50
XDUT1 vdd 0 inp1 inn1 outp1 outn1 ib1 vcm1 hi lo lo hi rst rstb pd pdb ota
XNET1 vdd 0 sump1 sumn1 outn1 outp1 vinp1 vinn1 vrp1 vrn1 vcm1 hi lo lo lo hi hi rst rstb
+ d0 d1 d2 d3 d4 d5 d6 integrator_network
XINT21 vdd 0 outn1 outp1 gop1 gon1 vlc1 vrp1 vrn1 vcm1 hi lo hi lo lo hi lo hi rst rstb
+ d0 d1 d2 d3 d4 d5 d6 trim0 trim1 trim2 y2p1 y2n1 passive_integrator

* second integrator's other side
* G's outputs and the ladder centre reach y1 in neither phase, so they only need their level,
* here from the ladder centre through about the ladder's own 5 kohm; y2 needs a DC path in
* both phases.
RGOP2 vlcs gop2 5k
RGON2 vlcs gon2 5k
RVLC2 vlcs vlc2 5k
LY2P2 vrp2 y2p2 1e12
LY2N2 vrp2 y2n2 1e12
RGOP1 vlcs gop1 5k
RGON1 vlcs gon1 5k
RVLC1 vlcs vlc1 5k
LY2P1 vrp1 y2p1 1e12
LY2N1 vrp1 y2n1 1e12
CWGOP2 gop2 0 40f
CWGON2 gon2 0 40f
CWVLC2 vlc2 0 30f
CWGOP1 gop1 0 40f
CWGON1 gon1 0 40f
CWVLC1 vlc1 0 30f

* operating point
* The summing nodes and the CMFB node only hold charge, so each gets its DC level through a
* huge inductor that is open at every frequency of interest. The CMFB capacitors are treated
* as continuous, connected as in the phase. A closed bootstrap switch held on at DC has no
* boost, so its gate gets IN + VDD the same way, and at ac its boost capacitor moves the gate
* with charge drawn from IN, as in the circuit.
EDP2 dcp2 0 value={v(outn2) + v(vrp2) - v(vcm2)}
EDN2 dcn2 0 value={v(outp2) + v(vrp2) - v(vcm2)}
LDP2 dcp2 sump2 1e12
LDN2 dcn2 sumn2 1e12
BSV2 0 srv2 I={1u*tanh(1000*((v(outp2)+v(outn2))/2 - v(vcm2)))}
RSV2 srv2 0 10meg
LSV2 srv2 xdut2.ctl 1e12
EBA2 ba2 0 value={v(vcm2) + v(vdd)}
LBA2 ba2 xdut2.gatecm 1e12
EDP1 dcp1 0 value={v(outn1) + v(vrp1) - v(vcm1)}
EDN1 dcn1 0 value={v(outp1) + v(vrp1) - v(vcm1)}
LDP1 dcp1 sump1 1e12
LDN1 dcn1 sumn1 1e12
BSV1 0 srv1 I={1u*tanh(1000*((v(outp1)+v(outn1))/2 - v(vcm1)))}
RSV1 srv1 0 10meg
LSV1 srv1 xdut1.ctl 1e12
EBA1P ba1p 0 value={v(outp1) + v(vdd)}
EBA1N ba1n 0 value={v(outn1) + v(vdd)}
LBA1P ba1p xdut1.gatep 1e12
LBA1N ba1n xdut1.gaten 1e12
EBIP1 bip1 0 value={v(vinp1) + v(vdd)}
EBIN1 bin1 0 value={v(vinn1) + v(vdd)}
LBIP1 bip1 xnet1.gip 1e12
LBIN1 bin1 xnet1.gin 1e12
ES2AP1 s2ap1 0 value={v(outn1) + v(vdd)}
ES2AN1 s2an1 0 value={v(outp1) + v(vdd)}
ES2B1 s2b1 0 value={v(vcm1) + v(vdd)}
EFAP1 fap1 0 value={v(gop1) + v(vdd)}
EFAN1 fan1 0 value={v(gon1) + v(vdd)}
LS2AP1 s2ap1 xint21.gs2ap 1e12
LS2AN1 s2an1 xint21.gs2an 1e12
LS2B1 s2b1 xint21.gs2b 1e12
LCBA1 s2b1 xint21.gcba 1e12
LFAP1 fap1 xint21.gfap 1e12
LFAN1 fan1 xint21.gfan 1e12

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

* The second integrator's trim plates and other nodes held only by off switches get a
* 1 Tohm path to ground, without which the operating point fails at ss_hot and ff_hot.
.option rshunt=1e12

.control
set noaskquit

* voltage injection, differential
* Every ac analysis solves the operating point again, so the replicas' gm is read after the
* first one instead of from an op of its own.
alter vpp2 acmag=1
alter vpn2 acmag=-1
alter vpp1 acmag=1
alter vpn1 acmag=-1
ac dec 20 100 3g
set gm2 = $&@m.xrf2.msky130_fd_pr__pfet_01v8[gm]
set gm1 = $&@m.xrf1.msky130_fd_pr__pfet_01v8[gm]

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

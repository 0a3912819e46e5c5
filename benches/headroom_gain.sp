gain stage G saturation margin at 1.3 V input common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/gain_stage.spice
.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u

VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
IREF 0 iref {iref}
RIREF iref 0 10meg
CIREF iref 0 1p
XBIAS vdd 0 iref pd ibota ibg ibq bias
VOTA ibota 0 0.9
VINP inp 0 1.3
VINN inn 0 1.3
VCMREF vcmref 0 1.1
XG vdd 0 inp inn outp outn vcmref ibg pd pdb gain_stage
CLP outp 0 0.3p
CLN outn 0 0.3p

* Replicas of the signal-path devices, driven at the voltages that G's own devices see.
* The extracted netlist renames its devices, so their own vdsat can't be probed there.
ED1 rd1 0 outn 0 1
ES1 rs1 0 xg.sp 0 1
EG1 rg1 0 inp 0 1
XR1 rd1 rg1 rs1 0 sky130_fd_pr__nfet_01v8 W=54 L=0.25 nf=6 ad=15.66 as=15.66 pd=111.48 ps=111.48 $ as XM1
ED2 rd2 0 outp 0 1
ES2 rs2 0 xg.sn 0 1
EG2 rg2 0 inn 0 1
XR2 rd2 rg2 rs2 0 sky130_fd_pr__nfet_01v8 W=54 L=0.25 nf=6 ad=15.66 as=15.66 pd=111.48 ps=111.48 $ as XM2
EDTP rdtp 0 xg.sp 0 1
EGT rgt 0 xg.nb 0 1
XRTP rdtp rgt 0 0 sky130_fd_pr__nfet_01v8 W=37.76 L=2 nf=4 ad=5.4752 as=8.2128 pd=38.92 ps=58.38 $ as XMTP
EDTN rdtn 0 xg.sn 0 1
XRTN rdtn rgt 0 0 sky130_fd_pr__nfet_01v8 W=37.76 L=2 nf=4 ad=5.4752 as=8.2128 pd=38.92 ps=58.38 $ as XMTN
EGL rgl 0 xg.nk 0 1
XRLP0 rd2 rgl vdd vdd sky130_fd_pr__pfet_01v8 W=127.5 L=2 nf=12 ad=18.4875 as=36.975 pd=130.98 ps=261.96 $ as XMLP0
XRLN0 rd1 rgl vdd vdd sky130_fd_pr__pfet_01v8 W=127.5 L=2 nf=12 ad=18.4875 as=36.975 pd=130.98 ps=261.96 $ as XMLN0
EGC rgc 0 xg.pb 0 1
XRLP1 rd2 rgc vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMLP1
XRLN1 rd1 rgc vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMLN1

.control
op

* signal path devices
* The kit's devices are BSIM4 instances inside a subcircuit, reached as m.<path>.msky130_fd_pr__*.
* ngspice 45 reports vds and vdsat of a pfet with the nfet's sign, both positive in saturation.
let margin = 10
let m_xm1 = @m.xr1.msky130_fd_pr__nfet_01v8[vds] - @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
let margin = min(margin, m_xm1)
let m_xm2 = @m.xr2.msky130_fd_pr__nfet_01v8[vds] - @m.xr2.msky130_fd_pr__nfet_01v8[vdsat]
let margin = min(margin, m_xm2)
let m_xmtp = @m.xrtp.msky130_fd_pr__nfet_01v8[vds] - @m.xrtp.msky130_fd_pr__nfet_01v8[vdsat]
let margin = min(margin, m_xmtp)
let m_xmtn = @m.xrtn.msky130_fd_pr__nfet_01v8[vds] - @m.xrtn.msky130_fd_pr__nfet_01v8[vdsat]
let margin = min(margin, m_xmtn)
let m_xmlp0 = @m.xrlp0.msky130_fd_pr__pfet_01v8[vds] - @m.xrlp0.msky130_fd_pr__pfet_01v8[vdsat]
let margin = min(margin, m_xmlp0)
let m_xmln0 = @m.xrln0.msky130_fd_pr__pfet_01v8[vds] - @m.xrln0.msky130_fd_pr__pfet_01v8[vdsat]
let margin = min(margin, m_xmln0)
let m_xmlp1 = @m.xrlp1.msky130_fd_pr__pfet_01v8[vds] - @m.xrlp1.msky130_fd_pr__pfet_01v8[vdsat]
let margin = min(margin, m_xmlp1)
let m_xmln1 = @m.xrln1.msky130_fd_pr__pfet_01v8[vds] - @m.xrln1.msky130_fd_pr__pfet_01v8[vdsat]
let margin = min(margin, m_xmln1)
print m_xm1 m_xmtp m_xmlp0 m_xmlp1
let g_sat_margin_mv = 1000 * margin
echo "g_sat_margin_mv = $&g_sat_margin_mv"
.endc
.end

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

.control
op

* signal path devices
* The kit's devices are BSIM4 instances inside a subcircuit, reached as m.<path>.msky130_fd_pr__*.
* ngspice 45 reports vds and vdsat of a pfet with the nfet's sign, both positive in saturation.
let margin = 10
let m_xm1 = @m.xg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margin = min(margin, m_xm1)
let m_xm2 = @m.xg.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xg.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margin = min(margin, m_xm2)
let m_xmtp = @m.xg.xmtp.msky130_fd_pr__nfet_01v8[vds] - @m.xg.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
let margin = min(margin, m_xmtp)
let m_xmtn = @m.xg.xmtn.msky130_fd_pr__nfet_01v8[vds] - @m.xg.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
let margin = min(margin, m_xmtn)
let m_xmlp0 = @m.xg.xmlp0.msky130_fd_pr__pfet_01v8[vds] - @m.xg.xmlp0.msky130_fd_pr__pfet_01v8[vdsat]
let margin = min(margin, m_xmlp0)
let m_xmln0 = @m.xg.xmln0.msky130_fd_pr__pfet_01v8[vds] - @m.xg.xmln0.msky130_fd_pr__pfet_01v8[vdsat]
let margin = min(margin, m_xmln0)
let m_xmlp1 = @m.xg.xmlp1.msky130_fd_pr__pfet_01v8[vds] - @m.xg.xmlp1.msky130_fd_pr__pfet_01v8[vdsat]
let margin = min(margin, m_xmlp1)
let m_xmln1 = @m.xg.xmln1.msky130_fd_pr__pfet_01v8[vds] - @m.xg.xmln1.msky130_fd_pr__pfet_01v8[vdsat]
let margin = min(margin, m_xmln1)
print m_xm1 m_xmtp m_xmlp0 m_xmlp1
let g_sat_margin_mv = 1000 * margin
echo "g_sat_margin_mv = $&g_sat_margin_mv"
.endc
.end

OTA input-referred offset in unity feedback
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/bootstrap_switch.spice
.include ../spice/ota.spice

.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u

* supplies and references
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VLO lo 0 0
VHI hi 0 {vdd}
IREF 0 iref {iref}
RIREF iref 0 10meg
CIREF iref 0 1p
XB vdd 0 iref pd ib ibg ibq bias
RG vdd ibg 50k
VCMS vcms 0 {vcm}
RCM vcms vcm 50
VRPS vrps 0 {vrefp}
RRP vrps vrp 50

* OTA, CMFB clocks idle
XDUT vdd 0 inp inn outp outn ib vcm lo hi lo hi lo hi pd pdb ota
CWOP outp 0 50f
CWON outn 0 50f

* DC feedback
* The inputs sit at VREFP and take half the differential output each, which is unity feedback. The CMFB node gets the level its switched capacitors settle to.
VOD vod 0 0
EINP inp 0 value={v(vrp) + 0.5*(v(vod) - v(outp) + v(outn))}
EINN inn 0 value={v(vrp) - 0.5*(v(vod) - v(outp) + v(outn))}
BSV 0 srv I={1u*tanh(1000*((v(outp)+v(outn))/2 - v(vcm)))}
RSV srv 0 10meg
LSV srv xdut.ctl 1e12

.control
set noaskquit
op
let offset = 1000*(v(inn) - v(inp))
echo "offset_mv = $&offset"
let cmo = 0.5*(v(outp) + v(outn))
echo "ota_out_cm_v = $&cmo"
.endc
.end

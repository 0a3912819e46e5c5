gain stage G alone, differential gain from an ideal bias and reference
.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u

VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
IIB ib 0 {iref}
VCMREF vcmref 0 1.1
VINP inp 0 dc 1.3 ac 0.5
VINN inn 0 dc 1.3 ac -0.5
XG vdd 0 inp inn outp outn vcmref ib pd pdb gain_stage
CLP outp 0 0.3p
CLN outn 0 0.3p

.control
op
let vocm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - 1.1)
echo "vocm_error_mv = $&vocm_error_mv"
ac dec 10 100 10k
let gd = v(outp) - v(outn)
meas ac gain find vm(gd) at=1k
.endc
.end

OTA open-loop gain on an ideal bias current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootstrap_switch.spice
.include ../spice/ota.spice

.param vdd=1.8 vrefp=1.3 vcm=0.9

* supplies and references
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VLO lo 0 0
VHI hi 0 {vdd}
IB ib 0 20u
VCM vcm 0 {vcm}
VRP vrp 0 {vrefp}

* OTA, CMFB clocks idle
XDUT vdd 0 inp inn outp outn ib vcm lo hi lo hi lo hi pd pdb ota
CLP outp 0 1p
CLN outn 0 1p

* operating point
* The inputs sit at VREFP and take the output error back through inductors that are open at
* every frequency of the run, and the CMFB node gets the level its switched capacitors settle to.
EDP dcp 0 value={v(vrp) - 0.5*(v(outp) - v(outn))}
EDN dcn 0 value={v(vrp) + 0.5*(v(outp) - v(outn))}
LDP dcp inp 1e12
LDN dcn inn 1e12
BSV 0 srv I={1u*tanh(1000*((v(outp)+v(outn))/2 - v(vcm)))}
RSV srv 0 10meg
LSV srv xdut.ctl 1e12

* differential drive
VAP acp 0 dc 0 ac 0.5
VAN acn 0 dc 0 ac -0.5
CAP acp inp 1
CAN acn inn 1

.control
set noaskquit
ac dec 10 10 1g
let adb = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac dcg find adb at=10
meas ac ugf when adb=0 fall=last
let ugf_mhz = ugf/1e6
let cmo = 0.5*(v(outp) + v(outn))
meas ac outcm find cmo at=10
echo "dc_gain_db = $&dcg"
echo "unity_gain_mhz = $&ugf_mhz"
.endc
.end

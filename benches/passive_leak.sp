passive integrator alone, leak pole with Cf's G-side inputs on the ladder centre level
.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 tclk=195.3125n

VDD vdd 0 {vdd}
VREFP refp_src 0 {vrefp}
RREFP refp_src vrefp 50
VREFN refn_src 0 {vrefn}
RREFN refn_src vrefn 50
VCM cm_src 0 {vcm}
RCM cm_src vcm 50
VLC vlc 0 1.1
VY1P y1p 0 {vcm}
VY1N y1n 0 {vcm}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VHIGH high 0 {vdd}

* phases with 1 ns edges; the early phases fall 2 ns first
VP1 p1 0 pulse(0 {vdd} 2n 1n 1n 88n {tclk})
VP1B p1b 0 pulse({vdd} 0 2n 1n 1n 88n {tclk})
VP1E p1e 0 pulse(0 {vdd} 2n 1n 1n 86n {tclk})
VP1EB p1eb 0 pulse({vdd} 0 2n 1n 1n 86n {tclk})
VP2 p2 0 pulse(0 {vdd} 100n 1n 1n 88n {tclk})
VP2B p2b 0 pulse({vdd} 0 100n 1n 1n 88n {tclk})
VP2E p2e 0 pulse(0 {vdd} 100n 1n 1n 86n {tclk})
VP2EB p2eb 0 pulse({vdd} 0 100n 1n 1n 86n {tclk})

* two copies started 10 mV apart at code 3; the DAC holds +1/7 in both
XA vdd 0 y1p y1n vlc vlc vlc vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
+ high high high high 0 0 0 high high 0 y2pa y2na passive_integrator
XB vdd 0 y1p y1n vlc vlc vlc vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
+ high high high high 0 0 0 high high 0 y2pb y2nb passive_integrator
.ic v(y2pa)=1.305 v(y2na)=1.295 v(y2pb)=1.295 v(y2nb)=1.305

.option method=gear reltol=3e-4
.control
save v(y2pa) v(y2na) v(y2pb) v(y2nb)
tran 1n 800n 0 5n
let apart = v(y2pa) - v(y2na) - v(y2pb) + v(y2nb)
meas tran apart1 find apart at=255n
meas tran apart3 find apart at=646n
let pole_leak = sqrt(apart3 / apart1)
echo "pole_leak = $&pole_leak"
.endc
.end

trim array alone, Cf seen from plate A in p2 at codes 0 and 7
.param vdd=1.8

VDD vdd 0 {vdd}
VLC vlc 0 1.1
VREFP vrefp 0 1.3
VP1E p1e 0 0
VP1EB p1eb 0 {vdd}
VP2E p2e 0 {vdd}
VP2EB p2eb 0 0
VHIGH high 0 {vdd}

* plate A at y2's level; the deselected bits float
VA0 a0 0 dc 1.3 ac 1
VAN0 an0 0 1.3
X0 vdd 0 a0 an0 vlc vrefp p1e p1eb p2e p2eb 0 0 0 trim_array
VA7 a7 0 dc 1.3 ac 1
VAN7 an7 0 1.3
X7 vdd 0 a7 an7 vlc vrefp p1e p1eb p2e p2eb high high high trim_array

.control
ac lin 1 1meg 1meg
let cf_code0_ff = 1e15 * abs(imag(i(va0))) / (2 * pi * 1e6)
let cf_code7_ff = 1e15 * abs(imag(i(va7))) / (2 * pi * 1e6)
let step_ff = (cf_code7_ff - cf_code0_ff) / 7
let step_pct = 100 * step_ff / cf_code7_ff
echo "cf_code0_ff = $&cf_code0_ff"
echo "cf_code7_ff = $&cf_code7_ff"
echo "step_ff = $&step_ff"
echo "step_pct = $&step_pct"
.endc
.end

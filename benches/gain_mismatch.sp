gain stage G, share of each device in the spread of its gain under mismatch, schematic only
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/gain_stage.spice
.include ../spice/ladder.spice
.include ../spice/comparator.spice
.include ../spice/quantizer.spice
.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u

* supplies and references
VDD vdd 0 {vdd}
VDDG vddg 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VREFP refp_src 0 {vrefp}
RREFP refp_src vrefp 50
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm 50
IREF 0 iref {iref}
RIREF iref 0 10meg
CIREF iref 0 1p

* bias and ladder
XBIAS vdd 0 iref pd ibota ibg ibq bias
VOTA ibota 0 0.9
XLAD vdd 0 vrefp vcm pd pdb t0 t1 t2 t3 t4 t5 t6 ladder

* input from the second integrator, 1.3 V common mode
VINP inp 0 dc 1.3 ac 0.5
VINN inn 0 dc 1.3 ac -0.5

XG vddg 0 inp inn outp outn t3 ibg pd pdb gain_stage

* p1 load as in gain_loop
RSWP outp cfp 400
RSWN outn cfn 400
XCFP cfp vcm sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XCFN cfn vcm sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
CWP outp 0 30f
CWN outn 0 30f
XQ vdd 0 outp outn t0 t1 t2 t3 t4 t5 t6 stb ibq pd d0 d1 d2 d3 d4 d5 d6 quantizer
VSTB stb 0 0

* Each device's threshold is moved by 1 mV, and each resistor by one sigma of the kit's mismatch
* model, one at a time from the nominal operating point. The gain change per mV is scaled by the
* device's own sigma from the same model: 3.356 mV/sqrt(WL) for the nfet, times the kit's width
* and length factors, and 5.856 mV/sqrt(WL) for the pfet. The resistor unit (1.41 x 3.26 um) has
* 2.06 %/sqrt(WL) = 0.961 % on its body and 6.3 %/sqrt(W) = 5.31 % on its head, which are drawn
* apart and are put together on the body here. The shares add as squares, so the total is the
* first-order sigma of G. The power-down switches are off and are left out. Device names exist on
* the schematic only.
.control
set nfets = ( xmba xmbb xmbc xmbe xmsn xmsu xmbn xmtp xmtn xm1 xm2 xmct xmc1 xmc2 )
set pfets = ( xmpa xmpb xmpe xmib xmsp xmpc xmlp0 xmln0 xmlp1 xmln1 xmcd xmce )
set resistors = ( xrb1 xrb2 xrb3 xrb4 xrb5 xrb6 xrb7 xrb8 xrs1 xrs2 xrs3 xrs4 xrs5 xrs6 )
set loads = ( xrlp1 xrlp2 xrlp3 xrlp4 xrlp5 xrlp6 xrlp7 xrlp8 xrlp9 xrlp10 xrlp11 xrlp12 xrlp13 xrlp14 xrlp15 xrlp16 xrlp17 xrlp18 xrln1 xrln2 xrln3 xrln4 xrln5 xrln6 xrln7 xrln8 xrln9 xrln10 xrln11 xrln12 xrln13 xrln14 xrln15 xrln16 xrln17 xrln18 )

* nominal
op
ac lin 1 1k 1k
let gd = mag(v(outp) - v(outn))
set g0 = "$&gd"
echo "gain_nominal = $g0"
set total = 0

* thresholds
* Vectors don't outlive the plot that each op makes, so values that must are kept as variables.
foreach kind nfet pfet
  strcmp differs $kind nfet
  if $differs = 0
    set devices = ( $nfets )
  else
    set devices = ( $pfets )
  end
  foreach dev $devices
    set dn = "m.xg.{$dev}.msky130_fd_pr__{$kind}_01v8"
    let vth0 = @{$dn}[delvto]
    let wu = @{$dn}[w] * 1e6
    let lu = @{$dn}[l] * 1e6
    if $differs = 0
      let sigma = 3.356e-3 / sqrt(wu * lu) * (0.008 * 8 / lu + 0.992) * (0.035 * 7 / wu + 0.965) * (0.001 * 56 / (wu * lu) + 0.999)
    else
      let sigma = 5.856e-3 / sqrt(wu * lu)
    end
    set v0 = "$&vth0"
    set vs = "$&sigma"
    let up = vth0 + 1m
    set v1 = "$&up"
    alter @{$dn}[delvto] = $v1
    op
    ac lin 1 1k 1k
    let gd = mag(v(outp) - v(outn))
    let share = 100 * (gd / $g0 - 1) * $vs / 1m
    let sq = $total + share * share
    set total = "$&sq"
    let sigma_mv = 1000 * $vs
    echo "share_{$dev}_pct = $&share sigma_{$dev}_mv = $&sigma_mv"
    alter @{$dn}[delvto] = $v0
  end
end

* resistors, one sigma of body and head together on the body
foreach dev $resistors $loads
  let rb = @r.xg.{$dev}.rbody[resistance]
  let rh = @r.xg.{$dev}.rhead[resistance]
  let dr = sqrt((0.00961 * rb)^2 + (0.0531 * rh)^2)
  let r1 = rb + dr
  set rs0 = "$&rb"
  set rs1 = "$&r1"
  alter @r.xg.{$dev}.rbody[resistance] = $rs1
  op
  ac lin 1 1k 1k
  let gd = mag(v(outp) - v(outn))
  let share = 100 * (gd / $g0 - 1)
  let sq = $total + share * share
  set total = "$&sq"
  echo "share_{$dev}_pct = $&share"
  alter @r.xg.{$dev}.rbody[resistance] = $rs0
end

let gain_sigma_pct = sqrt($total)
echo "gain_sigma_pct = $&gain_sigma_pct"
.endc
.end

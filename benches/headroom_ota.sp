OTA saturation margin at its operating common modes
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
* The inputs sit at VREFP and move by half the error of the differential output against VOD,
* which is what Ci does at DC. The CMFB node gets the level its switched capacitors settle to.
VOD vod 0 0
EINP inp 0 value={v(vrp) + 0.5*(v(vod) - v(outp) + v(outn))}
EINN inn 0 value={v(vrp) - 0.5*(v(vod) - v(outp) + v(outn))}
BSV 0 srv I={1u*tanh(1000*((v(outp)+v(outn))/2 - v(vcm)))}
RSV srv 0 10meg
LSV srv xdut.ctl 1e12

.control
set noaskquit

* Vds - Vdsat of every signal-path device, both signs folded by abs()
define margin(vds, vdsat) abs(vds) - abs(vdsat)
set worst = 1e6

* the centre and both edges of the 0.9 +- 0.2 V swing, each output at 0.7, 0.9 and 1.1 V
foreach swing 0 0.4 -0.4
  alter vod dc=$swing
  op
  let m = vector(11)
  let m[0] = margin(@m.xdut.xmip.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xmip.msky130_fd_pr__nfet_01v8[vdsat])
  let m[1] = margin(@m.xdut.xmin.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xmin.msky130_fd_pr__nfet_01v8[vdsat])
  let m[2] = margin(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat])
  let m[3] = margin(@m.xdut.xmpfp.msky130_fd_pr__pfet_01v8[vds], @m.xdut.xmpfp.msky130_fd_pr__pfet_01v8[vdsat])
  let m[4] = margin(@m.xdut.xmpfn.msky130_fd_pr__pfet_01v8[vds], @m.xdut.xmpfn.msky130_fd_pr__pfet_01v8[vdsat])
  let m[5] = margin(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[vds], @m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
  let m[6] = margin(@m.xdut.xmpcn.msky130_fd_pr__pfet_01v8[vds], @m.xdut.xmpcn.msky130_fd_pr__pfet_01v8[vdsat])
  let m[7] = margin(@m.xdut.xmncp.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
  let m[8] = margin(@m.xdut.xmncn.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xmncn.msky130_fd_pr__nfet_01v8[vdsat])
  let m[9] = margin(@m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
  let m[10] = margin(@m.xdut.xmsn.msky130_fd_pr__nfet_01v8[vds], @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
  let here = 1000*minimum(m)
  echo "margin at $swing V: $&here mV"
  if here < $worst
    set worst = "$&here"
  end
  if $swing = 0
    set centre = "$&here"
    let cmo = 0.5*(v(outp) + v(outn))
    let supply = -1e6*i(vdd)
    set cmo = "$&cmo"
    set ctl = "$&v(xdut.ctl)"
    set supply = "$&supply"
  end
end

* the margins are kept in variables because each op opens a plot of its own
echo "ota_sat_margin_mv = $worst"
echo "ota_sat_margin_centre_mv = $centre"
echo "ota_out_cm_v = $cmo"
echo "ota_ctl_v = $ctl"
echo "bench_supply_ua = $supply"
.endc
.end

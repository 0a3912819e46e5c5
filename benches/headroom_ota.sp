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

* signal-path replicas
* Each replica copies the terminal voltages of one device of the signal path, so that its
* Vdsat is that device's own without a device name, which an extracted netlist does not keep.
ECTAIL ctail 0 xdut.tail 0 1
ECFOLDP cfoldp 0 xdut.foldp 0 1
ECFOLDN cfoldn 0 xdut.foldn 0 1
ECSINKP csinkp 0 xdut.sinkp 0 1
ECSINKN csinkn 0 xdut.sinkn 0 1
ECCTL cctl 0 xdut.ctl 0 1
ECVBN cvbn 0 xdut.vbn 0 1
ECVCN cvcn 0 xdut.vcn 0 1
ECVCPS cvcps 0 xdut.vcps 0 1
XRIP cfoldn inp ctail 0 sky130_fd_pr__nfet_01v8 W=140 L=1.2 nf=20 ad=20.3 as=20.3 pd=145.8 ps=145.8 $ as XMIP
XRIN cfoldp inn ctail 0 sky130_fd_pr__nfet_01v8 W=140 L=1.2 nf=20 ad=20.3 as=20.3 pd=145.8 ps=145.8 $ as XMIN
XRT ctail cvbn 0 0 sky130_fd_pr__nfet_01v8 W=180 L=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ as XMT
XRPFP cfoldp cctl vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=1 nf=20 ad=29 as=29 pd=205.8 ps=205.8 $ as XMPFP
XRPFN cfoldn cctl vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=1 nf=20 ad=29 as=29 pd=205.8 ps=205.8 $ as XMPFN
XRPCP outp cvcps cfoldp vdd sky130_fd_pr__pfet_01v8 W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XMPCP
XRPCN outn cvcps cfoldn vdd sky130_fd_pr__pfet_01v8 W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XMPCN
XRNCP outp cvcn csinkp 0 sky130_fd_pr__nfet_01v8 W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as XMNCP
XRNCN outn cvcn csinkn 0 sky130_fd_pr__nfet_01v8 W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as XMNCN
XRSP csinkp cvbn 0 0 sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ as XMSP
XRSN csinkn cvbn 0 0 sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ as XMSN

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
  let m[0] = margin(@m.xrip.msky130_fd_pr__nfet_01v8[vds], @m.xrip.msky130_fd_pr__nfet_01v8[vdsat])
  let m[1] = margin(@m.xrin.msky130_fd_pr__nfet_01v8[vds], @m.xrin.msky130_fd_pr__nfet_01v8[vdsat])
  let m[2] = margin(@m.xrt.msky130_fd_pr__nfet_01v8[vds], @m.xrt.msky130_fd_pr__nfet_01v8[vdsat])
  let m[3] = margin(@m.xrpfp.msky130_fd_pr__pfet_01v8[vds], @m.xrpfp.msky130_fd_pr__pfet_01v8[vdsat])
  let m[4] = margin(@m.xrpfn.msky130_fd_pr__pfet_01v8[vds], @m.xrpfn.msky130_fd_pr__pfet_01v8[vdsat])
  let m[5] = margin(@m.xrpcp.msky130_fd_pr__pfet_01v8[vds], @m.xrpcp.msky130_fd_pr__pfet_01v8[vdsat])
  let m[6] = margin(@m.xrpcn.msky130_fd_pr__pfet_01v8[vds], @m.xrpcn.msky130_fd_pr__pfet_01v8[vdsat])
  let m[7] = margin(@m.xrncp.msky130_fd_pr__nfet_01v8[vds], @m.xrncp.msky130_fd_pr__nfet_01v8[vdsat])
  let m[8] = margin(@m.xrncn.msky130_fd_pr__nfet_01v8[vds], @m.xrncn.msky130_fd_pr__nfet_01v8[vdsat])
  let m[9] = margin(@m.xrsp.msky130_fd_pr__nfet_01v8[vds], @m.xrsp.msky130_fd_pr__nfet_01v8[vdsat])
  let m[10] = margin(@m.xrsn.msky130_fd_pr__nfet_01v8[vds], @m.xrsn.msky130_fd_pr__nfet_01v8[vdsat])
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

* gain stage G: degenerated NMOS pair, resistive load, output common mode at VCMREF
.subckt gain_stage VDD VSS INP INN OUTP OUTN VCMREF IB PD PDB

* constant-gm bias
* gm of XMBA times the unit resistor is fixed, and the input pair runs at its current density,
* so gm*Rs and with it G hold over temperature and resistor corners.
XMBA NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input pair current density at 1/18 the current
XMBB NK NA RB1 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 4x XMBA, finger for finger
XRB1 RB1 RBM1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XRB2 RBM1 RBM2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XRB3 RBM2 RBM3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XRB4 RBM3 RBM4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XRB5 RBM4 RBM5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XRB6 RBM5 RBM6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XRB7 RBM6 RBM7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XRB8 RBM7 RBM8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XRB9 RBM8 RBM9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XRB10 RBM9 RBM10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XRB11 RBM10 RBM11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XRB12 RBM11 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA
XMPA NA NK VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirrors the diode branch
XMPB NK NK VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS diode of the loop

* start-up from the IB current
XMIB IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode of the 10 uA sink
XMSP KICK IB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
XMSN KICK NA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases the kick once the loop runs
XMSU NK KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the loop gate down from zero current

* tail reference
* A 2 um diode against 30 um tails sat in another model bin, and the tail ratio moved by
* 15 % between corners, taking the output common mode with it.
XMPC NB NK VDD VDD sky130_fd_pr__pfet_01v8 W=28 L=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 3.5x the loop current, so the diode can be wide
XMBN NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ tail diode, at least 7 um to share the model bin of the tails

* input pair and split tails
XM1 OUTN INP SP VSS sky130_fd_pr__nfet_01v8 W=54 L=0.25 nf=6 ad=15.66 as=15.66 pd=111.48 ps=111.48 $ wide and short for gm/ID near weak inversion
XM2 OUTP INN SN VSS sky130_fd_pr__nfet_01v8 W=54 L=0.25 nf=6 ad=15.66 as=15.66 pd=111.48 ps=111.48 $ matches XM1
XMTP SP NB VSS VSS sky130_fd_pr__nfet_01v8 W=37 L=1 nf=5 ad=6.438 as=6.438 pd=46.14 ps=46.14 $ 5.3x the tail diode
XMTN SN NB VSS VSS sky130_fd_pr__nfet_01v8 W=37 L=1 nf=5 ad=6.438 as=6.438 pd=46.14 ps=46.14 $ 5.3x the tail diode

* degeneration between the sources
XRS1 SP S1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ same unit as the load, so G is a ratio
XRS2 S1 S2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ same unit as the load, so G is a ratio
XRS3 S2 SN VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ same unit as the load, so G is a ratio

* fixed part of the loads
XMLP0 OUTP NK VDD VDD sky130_fd_pr__pfet_01v8 W=93 L=2 nf=12 ad=13.485 as=26.97 pd=96.48 ps=192.96 $ 11.6x the loop current, sized so the CMFB pair balances
XMLN0 OUTN NK VDD VDD sky130_fd_pr__pfet_01v8 W=93 L=2 nf=12 ad=13.485 as=26.97 pd=96.48 ps=192.96 $ 11.6x the loop current, sized so the CMFB pair balances

* common-mode controlled part of the loads
XMLP1 OUTP PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.75 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 2x the CMFB diode, short for a fast PB node
XMLN1 OUTN PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.75 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 2x the CMFB diode, short for a fast PB node

* load resistor with its centre tap
XRLP1 OUTP LP1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP2 LP1 LP2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP3 LP2 LP3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP4 LP3 LP4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP5 LP4 LP5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP6 LP5 LP6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP7 LP6 LP7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP8 LP7 LP8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP9 LP8 LP9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP10 LP9 LP10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP11 LP10 LP11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP12 LP11 LP12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP13 LP12 LP13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP14 LP13 LP14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP15 LP14 LP15 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP16 LP15 LP16 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP17 LP16 LP17 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP18 LP17 LP18 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP19 LP18 LP19 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP20 LP19 LP20 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP21 LP20 LP21 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP22 LP21 LP22 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP23 LP22 LP23 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP24 LP23 LP24 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP25 LP24 LP25 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP26 LP25 LP26 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP27 LP26 LP27 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP28 LP27 LP28 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLP29 LP28 CM VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN1 OUTN LN1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN2 LN1 LN2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN3 LN2 LN3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN4 LN3 LN4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN5 LN4 LN5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN6 LN5 LN6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN7 LN6 LN7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN8 LN7 LN8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN9 LN8 LN9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN10 LN9 LN10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN11 LN10 LN11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN12 LN11 LN12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN13 LN12 LN13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN14 LN13 LN14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN15 LN14 LN15 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN16 LN15 LN16 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN17 LN16 LN17 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN18 LN17 LN18 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN19 LN18 LN19 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN20 LN19 LN20 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN21 LN20 LN21 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN22 LN21 LN22 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN23 LN22 LN23 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN24 LN23 LN24 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN25 LN24 LN25 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN26 LN25 LN26 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN27 LN26 LN27 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN28 LN27 LN28 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
XRLN29 LN28 CM VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit

* lead capacitors across the load halves
* They cancel the pole of the centre tap, which the layout wiring moved close to the CMFB crossover.
XCCP CM OUTP sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 80 fF, well above the centre-tap load
XCCN CM OUTN sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ matches XCCP

* common-mode amplifier, its diode sets PB
* At ss_cold the reference side has about 0.05 V across it and runs in triode. The sense
* side gets a matching diode instead of a drain at VDD, which showed up as an offset.
XMCT CT NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2.3x the tail diode, half the current of the controlled loads
XMC1 CD CM CT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense side, short for gm with little gate load on CM
XMC2 PB VCMREF CT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference side
XMCD PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ CMFB diode, short for a fast PB node
XMCE CD CD VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMCD

* power-down
XMPD1 IB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias gate to VDD
XMPD2 NK PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loop gate to VDD
XMPD3 PB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CMFB gate to VDD
XMPD4 NA PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loop gate to VSS
XMPD5 NB PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail gate to VSS
XMPD6 KICK PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up off
.ends gain_stage

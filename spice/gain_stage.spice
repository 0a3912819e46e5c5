* gain stage G: degenerated NMOS pair, resistive load, output common mode at VCMREF
.subckt gain_stage VDD VSS INP INN OUTP OUTN VCMREF IB PD PDB

* constant-gm bias
* gm of XMBA times the unit resistor is fixed, and each input finger runs at about twice the current
* of an XMBA finger, so gm*Rs and with it G hold over temperature and resistor corners. XMBC holds
* the drain of XMBB at 0.17 to 0.31 V. With that drain on NK, which follows VDD, the loop current
* rose with the supply, and G rose by 5.3 % from 1.62 to 1.98 V at ss and -40 C instead of 1.4 %.
* The loop current moves by the threshold offset between XMBA and XMBB over the drop on the bias
* resistor, and G by about a third of that. At 16:1 the drop is 87 mV at tt (69 to 118 mV over the
* corners), twice the 4:1 loop's, and with XMBA's two fingers the loop's share of G's spread under
* mismatch is about a third of what it was.
XMBA NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=0.25 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ two fingers of 7 um, the narrowest width of the input fingers' model bin
XMBB NKC NA RB1 VSS sky130_fd_pr__nfet_01v8 W=224 L=0.25 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86 $ 16x XMBA, finger for finger
XMBC NK VCAS NKC VSS sky130_fd_pr__nfet_01v8 W=28 L=0.25 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ cascode of XMBB, four of its fingers
XRB1 RB1 RBM1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA at about 10 uA
XRB2 RBM1 RBM2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA at about 10 uA
XRB3 RBM2 RBM3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA at about 10 uA
XRB4 RBM3 RBM4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA at about 10 uA
XRB5 RBM4 RBM5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA at about 10 uA
XRB6 RBM5 RBM6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA at about 10 uA
XRB7 RBM6 RBM7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA at about 10 uA
XRB8 RBM7 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ sets gm of XMBA at about 10 uA
XMPA NA NK VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=2 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ mirrors the diode branch
XMPB NK NK VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=2 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 10 uA, so that NK, which drives the loads' gates, settles within the start-up time

* cascode gate, 0.85 to 0.95 V at every corner
XMPE VCAS NK VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1/8 of XMPB's width, 1 to 2.5 uA
XMBE VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, for a gate voltage well above XMBC's own

* start-up from the IB current
XMIB IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode of the 10 uA sink
XMSP KICK IB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
XMSN KICK NA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases the kick once the loop runs
XMSU NK KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the loop gate down from zero current

* tail reference
* A 2 um diode against 30 um tails sat in another model bin, and the tail ratio moved by
* 15 % between corners, taking the output common mode with it.
XMPC NB NK VDD VDD sky130_fd_pr__pfet_01v8 W=28 L=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 7/6 of the loop current, so the diode can be wide
XMBN NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ tail diode, at least 7 um to share the model bin of the tails, long for matching

* input pair and split tails
XM1 OUTN INP SP VSS sky130_fd_pr__nfet_01v8 W=54 L=0.25 nf=6 ad=15.66 as=15.66 pd=111.48 ps=111.48 $ wide and short for gm/ID near weak inversion
XM2 OUTP INN SN VSS sky130_fd_pr__nfet_01v8 W=54 L=0.25 nf=6 ad=15.66 as=15.66 pd=111.48 ps=111.48 $ matches XM1
XMTP SP NB VSS VSS sky130_fd_pr__nfet_01v8 W=37.76 L=2 nf=4 ad=5.4752 as=8.2128 pd=38.92 ps=58.38 $ 5.4x the tail diode, which centres G on 9.3, four fingers to fit the row at L = 2 um
XMTN SN NB VSS VSS sky130_fd_pr__nfet_01v8 W=37.76 L=2 nf=4 ad=5.4752 as=8.2128 pd=38.92 ps=58.38 $ matches XMTP

* degeneration between the sources, two strings of three units
* At 1.5 units gm*Rs is about 2. G then follows gm a little more, but the output conductance of the
* PMOS loads and input pair, which rises at 1.62 V and 125 C, takes less of it. The spread of G over
* the corners was least at 1.5 to 2 units.
XRS1 SP S1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ same unit as the load, so G is a ratio
XRS2 S1 S2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ same unit as the load, so G is a ratio
XRS3 S2 SN VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ same unit as the load, so G is a ratio
XRS4 SP S4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ second string
XRS5 S4 S5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ second string
XRS6 S5 SN VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ second string

* fixed part of the loads
XMLP0 OUTP NK VDD VDD sky130_fd_pr__pfet_01v8 W=127.5 L=2 nf=12 ad=18.4875 as=36.975 pd=130.98 ps=261.96 $ 5.3x XMPB, about four fifths of the tail
XMLN0 OUTN NK VDD VDD sky130_fd_pr__pfet_01v8 W=127.5 L=2 nf=12 ad=18.4875 as=36.975 pd=130.98 ps=261.96 $ 5.3x XMPB, about four fifths of the tail

* common-mode controlled part of the loads
XMLP1 OUTP PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the CMFB diode, a small share for little output conductance
XMLN1 OUTN PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the CMFB diode, a small share for little output conductance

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
XRLP18 LP17 CM VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit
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
XRLN18 LN17 CM VSS sky130_fd_pr__res_high_po w=1.41 l=3.26 $ load unit

* lead capacitors across the load halves
* They cancel the pole of the centre tap and its wiring. They cost about a fifth of the differential
* bandwidth, which has margin.
XCCP CM OUTP sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 80 fF, well above the centre-tap load
XCCN CM OUTN sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ matches XCCP

* common-mode amplifier, its diode sets PB
* At ss_cold the reference side has about 0.04 V across it and runs in triode. The sense side gets
* a matching diode instead of a drain at VDD, which showed up as an offset.
XMCT CT NB VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2x the tail diode, the controlled loads' current
XMC1 CD CM CT VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sense side, wide for gm and headroom at ss_cold
XMC2 PB VCMREF CT VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference side
XMCD PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ CMFB diode, 1:1 to the controlled loads for a fast PB node
XMCE CD CD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMCD

* power-down
XMPD1 IB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias gate to VDD
XMPD2 NK PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loop gate to VDD
XMPD3 PB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CMFB gate to VDD
XMPD4 NA PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loop gate to VSS
XMPD5 NB PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail gate to VSS
XMPD6 KICK PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up off
XMPD7 VCAS PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gate to VSS
.ends gain_stage

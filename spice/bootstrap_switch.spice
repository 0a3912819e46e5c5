* bootstrap_switch: boost circuit that holds the gates of a group of NMOS switches at IN + VDD
* Every switch of a group shares IN and the phase. The switch devices (nfet_01v8, W=1.5,
* L=0.15, drain on IN, gate on GATE) sit beside their capacitors in the block above.
.subckt bootstrap_switch VDD VSS CK CKB IN GATE

* boost capacitor, charged to VDD while CK is low
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 400 fF, about 23 times the gates of eight switches and 8 times all it lifts with them, so the gate reaches IN + 0.9 VDD
XMCHG TOP GATE VDD TOP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges 400 fF well within 90 ns
XMBOT BOT CKB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges 400 fF well within 90 ns

* capacitor between IN and the gates while CK is high
XMIN BOT GATE IN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lifts BOT to IN in about 1 ns
XMTOP GATE PGATE TOP TOP sky130_fd_pr__pfet_01v8 W=4 L=0.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gate rise under 1 ns with eight gates, L=0.2 for low leakage while off

* PMOS control, VDD while off, follows BOT while on
XMPOFF PGATE CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, static while off
XMPSTART PGATE CK BOT VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starts the turn-on while BOT is near VSS
XMPHOLD PGATE GATE BOT VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds PGATE at BOT for high IN

* gate discharge; the VDD-gated device keeps Vds within the rating when the gate is boosted
XMOFF1 GATE VDD MID VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate fall under 1 ns with eight gates
XMOFF2 MID CKB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate fall under 1 ns with eight gates
.ends bootstrap_switch

* bootstrap_switch: constant-Vgs NMOS switch with its own boost capacitor
.subckt bootstrap_switch VDD VSS CK CKB IN OUT

* switch
XMS IN GATE OUT VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.75 kohm at 1.3 V and ss_cold, under the 2 kohm settling budget with margin

* boost capacitor, charged to VDD while CK is low
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, about ten times the gate node
XMCHG TOP GATE VDD TOP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges 200 fF well within 90 ns
XMBOT BOT CKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges 200 fF well within 90 ns

* capacitor between IN and the gate while CK is high
XMIN BOT GATE IN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts BOT to IN in about 1 ns
XMTOP GATE PGATE TOP TOP sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate rise under 1 ns, L=0.2 for low leakage while off

* PMOS control, VDD while off, follows BOT while on
XMPOFF PGATE CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, static while off
XMPSTART PGATE CK BOT VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starts the turn-on while BOT is near VSS
XMPHOLD PGATE GATE BOT VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds PGATE at BOT for high IN

* gate discharge; the VDD-gated device keeps Vds within the rating when the gate is boosted
XMOFF1 GATE VDD MID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate fall under 1 ns
XMOFF2 MID CKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate fall under 1 ns

CTOP TOP VSS 2f $ wire load estimate
CGATE GATE VSS 3f $ wire load estimate
.ends bootstrap_switch

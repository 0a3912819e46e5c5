* trim_array: compensation capacitor Cf of both sides, 3-bit binary trim of unit cells
* AP/AN are the common plates that the passive integrator switches between G's output (p1)
* and y2 (p2). Each capacitor's other plate goes to VLC in p1e and to VREFP in p2e, but only
* while its trim bit is set; a deselected unit floats. Every unit carries its own switches, so
* the switch parasitics scale with the weight and the steps stay equal.
.subckt trim_array VDD VSS AP AN VLC VREFP P1E P2E P2EB TRIM0 TRIM1 TRIM2

* base, always switched
XCF0P AP BP0 sky130_fd_pr__cap_mim_m3_1 W=8.87 L=8.87 $ Cf at code 0, 0.163 pF: centre between codes 3 and 4 with G and the switch parasitics
XCF0N AN BN0 sky130_fd_pr__cap_mim_m3_1 W=8.87 L=8.87 $ Cf at code 0, 0.163 pF
XSB0P VDD VSS P1E P1EB0 VLC BP0 bootstrap_switch
XSB0N VDD VSS P1E P1EB0 VLC BN0 bootstrap_switch
XMR0P BP0 P2EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.18 pF at 1.3 V, a few ns
XMR0N BN0 P2EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its twin
XIB0P P1EB0 P1E VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement of p1e, long against leakage
XIB0N P1EB0 P1E VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ local complement of p1e

* bit gating
XG10 VDD VSS P1E TRIM0 K10 K10B and2
XG20 VDD VSS P2E TRIM0 K20 K20B and2
XG11 VDD VSS P1E TRIM1 K11 K11B and2
XG21 VDD VSS P2E TRIM1 K21 K21B and2
XG12 VDD VSS P1E TRIM2 K12 K12B and2
XG22 VDD VSS P2E TRIM2 K22 K22B and2

* bit 0, one unit
XU0 VDD VSS AP AN VLC VREFP K10 K10B K20B trim_unit

* bit 1, two units
XU1 VDD VSS AP AN VLC VREFP K11 K11B K21B trim_unit
XU2 VDD VSS AP AN VLC VREFP K11 K11B K21B trim_unit

* bit 2, four units
XU3 VDD VSS AP AN VLC VREFP K12 K12B K22B trim_unit
XU4 VDD VSS AP AN VLC VREFP K12 K12B K22B trim_unit
XU5 VDD VSS AP AN VLC VREFP K12 K12B K22B trim_unit
XU6 VDD VSS AP AN VLC VREFP K12 K12B K22B trim_unit
.ends trim_array

* one trim unit of both sides with its plate switches
.subckt trim_unit VDD VSS AP AN VLC VREFP K1 K1B K2B
XCP AP BP sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ 4.6 fF, 2.4 % of Cf
XCN AN BN sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ 4.6 fF, 2.4 % of Cf
XSBP VDD VSS K1 K1B VLC BP bootstrap_switch
XSBN VDD VSS K1 K1B VLC BN bootstrap_switch
XMRP BP K2B VREFP VREFP sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 5 fF only, kept small for its junction
XMRN BN K2B VREFP VREFP sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 5 fF only, kept small for its junction
.ends trim_unit

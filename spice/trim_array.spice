* trim_array: compensation capacitor Cf of both sides, 3-bit binary trim
* AP/AN are the common plates that the passive integrator switches between G's output (p1)
* and y2 (p2). Each capacitor's other plate goes to VLC in p1e and to VREFP in p2e, but only
* while its trim bit is set; a deselected capacitor floats and carries no charge.
.subckt trim_array VDD VSS AP AN VLC VREFP P1E P2E P2EB TRIM0 TRIM1 TRIM2

* base, always switched
XCF0P AP BP0 sky130_fd_pr__cap_mim_m3_1 W=8.87 L=8.87 $ Cf at code 0, 0.163 pF: centre between codes 3 and 4 with G and the switch parasitics
XCF0N AN BN0 sky130_fd_pr__cap_mim_m3_1 W=8.87 L=8.87 $ Cf at code 0, 0.163 pF
XSB0P VDD VSS P1E P1EB0 VLC BP0 bootstrap_switch
XSB0N VDD VSS P1E P1EB0 VLC BN0 bootstrap_switch
XMR0P BP0 P2EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.18 pF at 1.3 V, a few ns
XMR0N BN0 P2EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its twin
XIB0P P1EB0 P1E VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement of p1e
XIB0N P1EB0 P1E VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ local complement of p1e

* bit 0, one unit of 4.6 fF (2.4 % of Cf)
XC1P0 AP BP1 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit, 4.6 fF
XC1N0 AN BN1 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit, 4.6 fF
XBIT0 VDD VSS TRIM0 P1E P2E BP1 BN1 VLC VREFP trim_bit

* bit 1, two units
XC2P0 AP BP2 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XC2P1 AP BP2 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XC2N0 AN BN2 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XC2N1 AN BN2 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XBIT1 VDD VSS TRIM1 P1E P2E BP2 BN2 VLC VREFP trim_bit

* bit 2, four units
XC4P0 AP BP4 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XC4P1 AP BP4 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XC4P2 AP BP4 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XC4P3 AP BP4 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XC4N0 AN BN4 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XC4N1 AN BN4 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XC4N2 AN BN4 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XC4N3 AN BN4 sky130_fd_pr__cap_mim_m3_1 W=1.37 L=1.37 $ trim unit
XBIT2 VDD VSS TRIM2 P1E P2E BP4 BN4 VLC VREFP trim_bit
.ends trim_array

* gated plate switches of one trim bit, both sides
.subckt trim_bit VDD VSS EN P1E P2E BP BN VLC VREFP

* p1e and the bit
XG1 VDD VSS P1E EN K1 X1 and2
XSBP VDD VSS K1 X1 VLC BP bootstrap_switch
XSBN VDD VSS K1 X1 VLC BN bootstrap_switch

* p2e and the bit, active-low PMOS gate
XG2 VDD VSS P2E EN K2 X2 and2
XMRP BP X2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at most 18 fF to charge
XMRN BN X2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at most 18 fF to charge
.ends trim_bit

* trim_array: compensation capacitor Cf of both sides, 3-bit binary trim of unit cells
* AP/AN are the plates that the passive integrator switches between G's output (p1) and y2 (p2).
* The far plate of each bit goes to VLC in p1e and to VREFP in p2e while its trim bit is set.
*
* A deselected bit floats, so a unit Cu still passes Cu (Cs + Cp) / (Cu + Cs + Cp) to plate A,
* and the step is Cu^2 / (Cu + Cs + Cp). Each unit carries a shunt Cs from its far plate to VSS,
* large enough that the far plate's drawn wiring Cp (about 20 fF for bit 0, 12 fF a unit for
* bit 2) moves the step little: with Cu = 20 fF and Cs = 53 to 59 fF the step is 4.9 fF, 2.3 %
* of Cf at tt (2.1 % at ff_hot, 2.4 % at ss). On the extraction the pole steps are 0.0054 to
* 0.0070 a code, and the searches give best codes 3 (tt), 4 (ss_cold), 3 (ss_hot) and 3 (ff_hot),
* 2 to 5 at the crossings of supply, temperature and passives, and 2 to 3 over the eight
* mismatch samples at tt.
* The far plate keeps its DC path through the off switches. Units of one bit share one plate
* switch pair sized by the bit's weight.
.subckt trim_array VDD VSS AP AN VLC VREFP P1E P1EB P2E P2EB TRIM0 TRIM1 TRIM2

* base, always switched
XCF0P AP B0P sky130_fd_pr__cap_mim_m3_1 W=3.96 L=3.96 $ 33 fF: with the deselected units and the drawn plate A load, every corner and crossing at codes 2 to 5
XCF0N AN B0N sky130_fd_pr__cap_mim_m3_1 W=3.96 L=3.96 $ as its twin
XB0 VDD VSS P1E P1EB VLC G0 bootstrap_switch
XN0P VLC G0 B0P VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted switch
XN0N VLC G0 B0N VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted switch
XM0P B0P P2EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.14 pF at 1.3 V, a few ns
XM0N B0N P2EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its twin

* bit gating
XG10 VDD VSS P1E TRIM0 K10 K10B and2
XG20 VDD VSS P2E TRIM0 K20 K20B and2
XG11 VDD VSS P1E TRIM1 K11 K11B and2
XG21 VDD VSS P2E TRIM1 K21 K21B and2
XG12 VDD VSS P1E TRIM2 K12 K12B and2
XG22 VDD VSS P2E TRIM2 K22 K22B and2

* bit 0, one unit a side
XU0P AP T0P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit, so that the shunt can dwarf the wiring on the far plate
XS0P T0P VSS sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 $ 53 fF, the smallest shunt: bit 0's far plate has the most wiring for its one unit
XU0N AN T0N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XS0N T0N VSS sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 $ as its twin
XB1 VDD VSS K10 K10B VLC G1 bootstrap_switch
XN1P T0P G1 VLC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest: its junction adds to Cp and so shrinks the step
XN1N T0N G1 VLC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest
XM1P T0P K20B VREFP VREFP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest
XM1N T0N K20B VREFP VREFP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest

* bit 1, two units a side
XU1P0 AP T1P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XU1P1 AP T1P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XS1P0 T1P VSS sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 $ 57 fF shunt, trimmed against bit 0's for even steps
XS1P1 T1P VSS sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 $ 57 fF shunt, trimmed against bit 0's for even steps
XU1N0 AN T1N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XU1N1 AN T1N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XS1N0 T1N VSS sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 $ 57 fF shunt, trimmed against bit 0's for even steps
XS1N1 T1N VSS sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 $ 57 fF shunt, trimmed against bit 0's for even steps
XB2 VDD VSS K11 K11B VLC G2 bootstrap_switch
XN2P T1P G2 VLC VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two units' switch in one device
XN2N T1N G2 VLC VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as its twin
XM2P T1P K21B VREFP VREFP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two units' switch in one device
XM2N T1N K21B VREFP VREFP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as its twin

* bit 2, four units a side
XU2P0 AP T2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XU2P1 AP T2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XU2P2 AP T2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XU2P3 AP T2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XS2P0 T2P VSS sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 $ 59 fF shunt, trimmed against bit 0's for even steps
XS2P1 T2P VSS sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 $ 59 fF shunt, trimmed against bit 0's for even steps
XS2P2 T2P VSS sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 $ 59 fF shunt, trimmed against bit 0's for even steps
XS2P3 T2P VSS sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 $ 59 fF shunt, trimmed against bit 0's for even steps
XU2N0 AN T2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XU2N1 AN T2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XU2N2 AN T2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XU2N3 AN T2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ 20 fF unit
XS2N0 T2N VSS sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 $ 59 fF shunt, trimmed against bit 0's for even steps
XS2N1 T2N VSS sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 $ 59 fF shunt, trimmed against bit 0's for even steps
XS2N2 T2N VSS sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 $ 59 fF shunt, trimmed against bit 0's for even steps
XS2N3 T2N VSS sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 $ 59 fF shunt, trimmed against bit 0's for even steps
XB3 VDD VSS K12 K12B VLC G3 bootstrap_switch
XN3P T2P G3 VLC VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units' switch in one device
XN3N T2N G3 VLC VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as its twin
XM3P T2P K22B VREFP VREFP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units' switch in one device
XM3N T2N K22B VREFP VREFP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as its twin
.ends trim_array

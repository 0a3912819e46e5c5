* flash quantizer: seven comparators on the ladder taps, with their tail bias
.subckt quantizer VDD VSS INP INN T0 T1 T2 T3 T4 T5 T6 STB IB PD D0 D1 D2 D3 D4 D5 D6

* tail bias
XMIB IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the 5 uA sink
XMIM VBT IB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy into the NMOS diode
XMBD VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of a comparator tail
XMPD VBT PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail gates to VSS under PD
XCBT VBT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF against strobe kickback

* level 0
XC0 VDD VSS INP INN T0 T6 STB VBT Q0 QB0 comparator
XMR0 Q0 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the latch under PD; a balanced latch can sit at mid-rail
XMA0N QN0 Q0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA0P QN0 Q0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage under PD
XMD0N D0 QN0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD0P D0 QN0 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 30 fF, long against leakage

* level 1
XC1 VDD VSS INP INN T1 T5 STB VBT Q1 QB1 comparator
XMR1 Q1 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the latch under PD; a balanced latch can sit at mid-rail
XMA1N QN1 Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA1P QN1 Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage under PD
XMD1N D1 QN1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD1P D1 QN1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 30 fF, long against leakage

* level 2
XC2 VDD VSS INP INN T2 T4 STB VBT Q2 QB2 comparator
XMR2 Q2 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the latch under PD; a balanced latch can sit at mid-rail
XMA2N QN2 Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA2P QN2 Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage under PD
XMD2N D2 QN2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD2P D2 QN2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 30 fF, long against leakage

* level 3
XC3 VDD VSS INP INN T3 T3 STB VBT Q3 QB3 comparator
XMR3 Q3 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the latch under PD; a balanced latch can sit at mid-rail
XMA3N QN3 Q3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA3P QN3 Q3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage under PD
XMD3N D3 QN3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD3P D3 QN3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 30 fF, long against leakage

* level 4
XC4 VDD VSS INP INN T4 T2 STB VBT Q4 QB4 comparator
XMR4 Q4 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the latch under PD; a balanced latch can sit at mid-rail
XMA4N QN4 Q4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA4P QN4 Q4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage under PD
XMD4N D4 QN4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD4P D4 QN4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 30 fF, long against leakage

* level 5
XC5 VDD VSS INP INN T5 T1 STB VBT Q5 QB5 comparator
XMR5 Q5 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the latch under PD; a balanced latch can sit at mid-rail
XMA5N QN5 Q5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA5P QN5 Q5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage under PD
XMD5N D5 QN5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD5P D5 QN5 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 30 fF, long against leakage

* level 6
XC6 VDD VSS INP INN T6 T0 STB VBT Q6 QB6 comparator
XMR6 Q6 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the latch under PD; a balanced latch can sit at mid-rail
XMA6N QN6 Q6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA6P QN6 Q6 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage under PD
XMD6N D6 QN6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD6P D6 QN6 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.25 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 30 fF, long against leakage

.ends quantizer

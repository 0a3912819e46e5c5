* flash quantizer: seven comparators on the ladder taps
.subckt quantizer VDD VSS INP INN T0 T1 T2 T3 T4 T5 T6 STB D0 D1 D2 D3 D4 D5 D6

* level 0
XC0 VDD VSS INP INN T0 T6 STB Q0 QB0 comparator
XMA0N QN0 Q0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA0P QN0 Q0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch
XMD0N D0 QN0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD0P D0 QN0 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 14 DAC switch gates, about 30 fF

* level 1
XC1 VDD VSS INP INN T1 T5 STB Q1 QB1 comparator
XMA1N QN1 Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA1P QN1 Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch
XMD1N D1 QN1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD1P D1 QN1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 14 DAC switch gates, about 30 fF

* level 2
XC2 VDD VSS INP INN T2 T4 STB Q2 QB2 comparator
XMA2N QN2 Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA2P QN2 Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch
XMD2N D2 QN2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD2P D2 QN2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 14 DAC switch gates, about 30 fF

* level 3
XC3 VDD VSS INP INN T3 T3 STB Q3 QB3 comparator
XMA3N QN3 Q3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA3P QN3 Q3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch
XMD3N D3 QN3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD3P D3 QN3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 14 DAC switch gates, about 30 fF

* level 4
XC4 VDD VSS INP INN T4 T2 STB Q4 QB4 comparator
XMA4N QN4 Q4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA4P QN4 Q4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch
XMD4N D4 QN4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD4P D4 QN4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 14 DAC switch gates, about 30 fF

* level 5
XC5 VDD VSS INP INN T5 T1 STB Q5 QB5 comparator
XMA5N QN5 Q5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA5P QN5 Q5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch
XMD5N D5 QN5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD5P D5 QN5 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 14 DAC switch gates, about 30 fF

* level 6
XC6 VDD VSS INP INN T6 T0 STB Q6 QB6 comparator
XMA6N QN6 Q6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XMA6P QN6 Q6 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch
XMD6N D6 QN6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 14 DAC switch gates, about 30 fF
XMD6P D6 QN6 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives 14 DAC switch gates, about 30 fF

.ends quantizer

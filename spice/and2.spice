* and2: AND of two logic inputs with its complement, for switch gating
.subckt and2 VDD VSS A B Y YB
XNP1 YB A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand, light load
XNP2 YB B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand, light load
XNN1 YB A YS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair, doubled
XNN2 YS B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair, doubled
XIP Y YB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.3 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives bootstrap clocks; long, as it is off under PD and leaks at 125 C
XIN Y YB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two bootstrap clocks
.ends and2

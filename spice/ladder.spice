* quantizer reference ladder, VREFP to VCM, open under PD
.subckt ladder VDD VSS VREFP VCM PD PDB T0 T1 T2 T3 T4 T5 T6

* supply switch
XMSW TOP PD VREFP VDD sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ under 1 % of the string at ss_cold

* string of equal units, half a step at each end
XR1 TOP T6 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR2 T6 M5 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR3 M5 T5 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR4 T5 M4 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR5 M4 T4 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR6 T4 M3 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR7 M3 T3 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR8 T3 M2 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR9 M2 T2 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR10 T2 M1 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR11 M1 T1 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR12 T1 M0 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR13 M0 T0 VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
XR14 T0 VCM VSS sky130_fd_pr__res_high_po w=1 l=3.2 $ half step, about 1.43 kohm for 20 uA
.ends ladder

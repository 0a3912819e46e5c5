* clock_generator: non-overlapping phases, early phases and strobe, gated by PD
.subckt clock_generator VDD VSS CLK PD P1 P1B P1E P1EB P2 P2B P2E P2EB STB

* clock input
XCINN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, keeps the load that toggles under PD low
XCINP clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, keeps the load that toggles under PD low
XCBUFN clki clkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, keeps the load that toggles under PD low
XCBUFP clki clkb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, keeps the load that toggles under PD low

* p1 enable, set while CLK is low, cleared by PD
* Setting it only while CLK is low makes the first p1 after release whole.
XEN1QP0 en1q_p0 PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small latch
XEN1QP1 en1 en1b_l en1q_p0 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small latch
XEN1QN0 en1 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small latch
XEN1QN1 en1 en1b_l VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small latch
XEN1RP0 en1r_p0 clkb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small latch
XEN1RP1 en1b_l en1 en1r_p0 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small latch
XEN1RN0 en1b_l clkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small latch
XEN1RN1 en1b_l en1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small latch
XEN1BN en1b en1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small
XEN1BP en1b en1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small

* p2 enable, set while CLK is high after p1 is enabled, cleared by PD
XSET2P0 set2_p0 clkb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small
XSET2P1 set2 en1b_l set2_p0 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small
XSET2N0 set2 clkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small
XSET2N1 set2 en1b_l VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small
XEN2QP0 en2q_p0 PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small latch
XEN2QP1 en2 en2b_l en2q_p0 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small latch
XEN2QN0 en2 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small latch
XEN2QN1 en2 en2b_l VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small latch
XEN2RP0 en2r_p0 set2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small latch
XEN2RP1 en2b_l en2 en2r_p0 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small latch
XEN2RN0 en2b_l set2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small latch
XEN2RN1 en2b_l en2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small latch
XEN2BN en2b en2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small
XEN2BP en2b en2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small

* p1 region, opened only after P2 has fallen
XCORE1P0 core1_p0 clkb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XCORE1P1 core1_p1 P2 core1_p0 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XCORE1P2 core1 en1b core1_p1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XCORE1N0 core1 clkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three in series
XCORE1N1 core1 P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three in series
XCORE1N2 core1 en1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three in series

* p1 rise delay, the non-overlap gap
XGAP1IN gap1_d core1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit drive into the RC
XGAP1IP gap1_d core1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive into the RC
XRGAP1 gap1_d gap1_x VSS sky130_fd_pr__res_high_po W=0.35 L=15 $ gap delay, poly R and MIM C track better than gate delays
XCGAP1 gap1_x VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, sets the RC with the resistor
XGAP1ON gap1 gap1_x VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, switches at mid-rail of the RC ramp
XGAP1OP gap1 gap1_x VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, switches at mid-rail of the RC ramp
XEARLY1NA early1b core1 early1_s VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XEARLY1NB early1_s gap1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XEARLY1PA early1b core1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XEARLY1PB early1b gap1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series

* p1 fall delay, so that p1e falls first
XLATE1IN late1_d early1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit drive into the RC
XLATE1IP late1_d early1b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive into the RC
XRLATE1 late1_d late1_x VSS sky130_fd_pr__res_high_po W=0.35 L=10 $ early-phase lead
XCLATE1 late1_x VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, sets the RC with the resistor
XLATE1ON late1d late1_x VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, switches at mid-rail of the RC ramp
XLATE1OP late1d late1_x VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, switches at mid-rail of the RC ramp
XLATE1NA late1 early1b late1_s VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XLATE1NB late1_s late1d VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XLATE1PA late1 early1b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XLATE1PB late1 late1d VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series

* output buffers
XBP10N bp1_0 late1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XBP10P bp1_0 late1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XBP11N bp1_1 bp1_0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XBP11P bp1_1 bp1_0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP12N bp1_2 bp1_1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP12P bp1_2 bp1_1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XBP13N P1 bp1_2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 pF in under 1 ns
XBP13P P1 bp1_2 VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.5 pF in under 1 ns
XBP1B0N bp1b_0 late1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
XBP1B0P bp1b_0 late1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=0.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ unit
XBP1B1N bp1b_1 bp1b_0 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP1B1P bp1b_1 bp1b_0 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XBP1B2N P1B bp1b_1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 pF in under 1 ns
XBP1B2P P1B bp1b_1 VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.5 pF in under 1 ns
XBP1E0N bp1e_0 early1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, matches the NAND stage of the late path
XBP1E0P bp1e_0 early1b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, matches the NAND stage of the late path
XBP1E1N bp1e_1 bp1e_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XBP1E1P bp1e_1 bp1e_0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XBP1E2N bp1e_2 bp1e_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XBP1E2P bp1e_2 bp1e_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP1E3N bp1e_3 bp1e_2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP1E3P bp1e_3 bp1e_2 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XBP1E4N P1E bp1e_3 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 pF in under 1 ns
XBP1E4P P1E bp1e_3 VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.5 pF in under 1 ns
XBP1EB0N bp1eb_0 early1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XBP1EB0P bp1eb_0 early1b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XBP1EB1N bp1eb_1 bp1eb_0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XBP1EB1P bp1eb_1 bp1eb_0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP1EB2N bp1eb_2 bp1eb_1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP1EB2P bp1eb_2 bp1eb_1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XBP1EB3N P1EB bp1eb_2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 pF in under 1 ns
XBP1EB3P P1EB bp1eb_2 VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.5 pF in under 1 ns

* p2 region, opened only after P1 has fallen
XCORE2P0 core2_p0 clki VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XCORE2P1 core2_p1 P1 core2_p0 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XCORE2P2 core2 en2b core2_p1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
XCORE2N0 core2 clki VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three in series
XCORE2N1 core2 P1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three in series
XCORE2N2 core2 en2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three in series

* p2 rise delay, the non-overlap gap
XGAP2IN gap2_d core2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit drive into the RC
XGAP2IP gap2_d core2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive into the RC
XRGAP2 gap2_d gap2_x VSS sky130_fd_pr__res_high_po W=0.35 L=80 $ p2 follows the delayed strobe by about 3.5 ns, the decision and the D drivers
XCGAP2 gap2_x VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, sets the RC with the resistor
XGAP2ON gap2 gap2_x VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, switches at mid-rail of the RC ramp
XGAP2OP gap2 gap2_x VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, switches at mid-rail of the RC ramp
XEARLY2NA early2b core2 early2_s VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XEARLY2NB early2_s gap2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XEARLY2PA early2b core2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XEARLY2PB early2b gap2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series

* p2 fall delay, so that p2e falls first
XLATE2IN late2_d early2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit drive into the RC
XLATE2IP late2_d early2b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive into the RC
XRLATE2 late2_d late2_x VSS sky130_fd_pr__res_high_po W=0.35 L=10 $ early-phase lead
XCLATE2 late2_x VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, sets the RC with the resistor
XLATE2ON late2d late2_x VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, switches at mid-rail of the RC ramp
XLATE2OP late2d late2_x VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, switches at mid-rail of the RC ramp
XLATE2NA late2 early2b late2_s VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XLATE2NB late2_s late2d VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XLATE2PA late2 early2b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XLATE2PB late2 late2d VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series

* output buffers
XBP20N bp2_0 late2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XBP20P bp2_0 late2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XBP21N bp2_1 bp2_0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XBP21P bp2_1 bp2_0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP22N bp2_2 bp2_1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP22P bp2_2 bp2_1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XBP23N P2 bp2_2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 pF in under 1 ns
XBP23P P2 bp2_2 VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.5 pF in under 1 ns
XBP2B0N bp2b_0 late2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ unit
XBP2B0P bp2b_0 late2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=0.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ unit
XBP2B1N bp2b_1 bp2b_0 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP2B1P bp2b_1 bp2b_0 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XBP2B2N P2B bp2b_1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 pF in under 1 ns
XBP2B2P P2B bp2b_1 VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.5 pF in under 1 ns
XBP2E0N bp2e_0 early2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, matches the NAND stage of the late path
XBP2E0P bp2e_0 early2b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, matches the NAND stage of the late path
XBP2E1N bp2e_1 bp2e_0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XBP2E1P bp2e_1 bp2e_0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XBP2E2N bp2e_2 bp2e_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XBP2E2P bp2e_2 bp2e_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP2E3N bp2e_3 bp2e_2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP2E3P bp2e_3 bp2e_2 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XBP2E4N P2E bp2e_3 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 pF in under 1 ns
XBP2E4P P2E bp2e_3 VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.5 pF in under 1 ns
XBP2EB0N bp2eb_0 early2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
XBP2EB0P bp2eb_0 early2b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XBP2EB1N bp2eb_1 bp2eb_0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XBP2EB1P bp2eb_1 bp2eb_0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP2EB2N bp2eb_2 bp2eb_1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XBP2EB2P bp2eb_2 bp2eb_1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper
XBP2EB3N P2EB bp2eb_2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 pF in under 1 ns
XBP2EB3P P2EB bp2eb_2 VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=0.2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.5 pF in under 1 ns

* strobe, the p2 region after its own delay
* The p1 boost circuits pull their inputs (G's outputs, the ladder centre) for several ns after
* they turn off, so the comparators strobe only once those nodes have settled.
XSTBDIN stbd_d core2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit drive into the RC
XSTBDIP stbd_d core2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit drive into the RC
XRSTBD stbd_d stbd_x VSS sky130_fd_pr__res_high_po W=0.35 L=60 $ strobe 12 to 15 ns after p1 falls
XCSTBD stbd_x VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, sets the RC with the resistor
XSTBDON stbd stbd_x VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, switches at mid-rail of the RC ramp
XSTBDOP stbd stbd_x VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, switches at mid-rail of the RC ramp
XSTBNA bstb_0 core2 bstb_s VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, so STB falls with the p2 region
XSTBNB bstb_s stbd VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XSTBPA bstb_0 core2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=0.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ unit
XSTBPB bstb_0 stbd VDD VDD sky130_fd_pr__pfet_01v8 W=1.4 L=0.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ unit
XBSTB1N STB bstb_0 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.2 pF in under 1 ns
XBSTB1P STB bstb_0 VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.2 pF in under 1 ns
.ends clock_generator

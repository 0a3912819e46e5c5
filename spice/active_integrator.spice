* active_integrator: first integrator, a = 7 Cs / Ci = 0.3, with the merged input DAC
* The top plates of the unit capacitors sit at VREFP in p1 and join the summing nodes in p2,
* so the summing nodes stay at 1.3 V where the NMOS input pair has room at 1.62 V.
.subckt active_integrator VDD VSS VINP VINN VREFP VREFN VCM IB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB PD PDB D0 D1 D2 D3 D4 D5 D6 Y1P Y1N

* The integrator inverts, so the OTA's outputs are taken crossed: Y1P - Y1N = +a (u - v).
XOTA VDD VSS SUMP SUMN Y1N Y1P IB VCM P1 P1B P2 P2B RST RSTB PD PDB ota

* integrating capacitors, each from its summing node to the OTA output of opposite sign
* Six units a side, because the kit's generator draws at most 30 um a side.
XCIP0 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF
XCIP1 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF
XCIP2 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF
XCIP3 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF
XCIP4 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF
XCIP5 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF
XCIN0 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF
XCIN1 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF
XCIN2 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF
XCIN3 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF
XCIN4 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF
XCIN5 SUMN Y1N sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74 $ Ci = 6 x 1.556 pF = 9.33 pF

* unit capacitors, side p
XCUP0 TOPP BOTP0 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUP1 TOPP BOTP1 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUP2 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUP3 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUP4 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUP5 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUP6 TOPP BOTP6 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit

* unit capacitors, side n
XCUN0 TOPN BOTN0 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUN1 TOPN BOTN1 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUN2 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUN3 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUN4 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUN5 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit
XCUN6 TOPN BOTN6 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ 400 fF unit

* input sampling, one boost circuit a side
XBIP VDD VSS P1 P1B VINP GIP bootstrap_switch
XBIN VDD VSS P1 P1B VINN GIN bootstrap_switch
XSIP0 VINP GIP BOTP0 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIP1 VINP GIP BOTP1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIP2 VINP GIP BOTP2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIP3 VINP GIP BOTP3 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIP4 VINP GIP BOTP4 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIP5 VINP GIP BOTP5 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIP6 VINP GIP BOTP6 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIN0 VINN GIN BOTN0 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIN1 VINN GIN BOTN1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIN2 VINN GIN BOTN2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIN3 VINN GIN BOTN3 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIN4 VINN GIN BOTN4 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIN5 VINN GIN BOTN5 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns
XSIN6 VINN GIN BOTN6 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.7 kohm at ss_cold and 1.2 kohm at ss_hot, 400 fF in 90 ns

* top plates: VREFP in p1e, summing node in p2e
XMTRP TOPP P1EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.8 pF, about 1 kohm at ss_cold
XMTRN TOPN P1EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.8 pF, about 1 kohm at ss_cold
XMTSP TOPP P2EB SUMP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ in the integrating loop: 1.1 kohm at ss_cold, over twice the input pair's 1/gm, so its zero with Cs (near 50 MHz) lies inside the loop bandwidth
XMTSN TOPN P2EB SUMN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ in the integrating loop: 1.1 kohm at ss_cold, over twice the input pair's 1/gm, so its zero with Cs (near 50 MHz) lies inside the loop bandwidth

* input DAC in p2
XDACA VDD VSS VREFP VREFN P2 P2B D0 D1 D2 D3 D4 D5 D6
+ BOTP0 BOTP1 BOTP2 BOTP3 BOTP4 BOTP5 BOTP6 BOTN0 BOTN1 BOTN2 BOTN3 BOTN4 BOTN5 BOTN6 feedback_dac

* reset: summing nodes to VREFP, outputs to VCM
XMRSP SUMP RSTB VREFP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ held for three cycles, speed is free
XMRSN SUMN RSTB VREFP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ held for three cycles, speed is free

* A bootstrap switch needs its off phase to recharge, so the output reset is split into a
* p1 half and a p2 half, each gated by RST, and Ci stays pinned through both phases.
XBR1 VDD VSS R1 R1B VCM GR1 bootstrap_switch
XBR2 VDD VSS R2 R2B VCM GR2 bootstrap_switch
XSROP1 VCM GR1 Y1P VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ held for three cycles, speed is free
XSRON1 VCM GR1 Y1N VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ held for three cycles, speed is free
XSROP2 VCM GR2 Y1P VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ held for three cycles, speed is free
XSRON2 VCM GR2 Y1N VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ held for three cycles, speed is free
XGR1 VDD VSS RST P1 R1 R1B and2
XGR2 VDD VSS RST P2 R2 R2B and2

* wiring
CW1 SUMP VSS 50f $ wire load estimate
CW2 SUMN VSS 50f $ wire load estimate
CW3 Y1P VSS 80f $ wire load estimate
CW4 Y1N VSS 80f $ wire load estimate
CW5 TOPP VSS 40f $ wire load estimate
CW6 TOPN VSS 40f $ wire load estimate
CW7 GIP VSS 10f $ wire load estimate
CW8 GIN VSS 10f $ wire load estimate
CW9 GR1 VSS 3f $ wire load estimate
CW10 GR2 VSS 3f $ wire load estimate
.ends active_integrator


* ota: fully differential folded cascode with NMOS input and switched-capacitor CMFB
.subckt ota VDD VSS INP INN OUTP OUTN IB VCM P1 P1B P2 P2B RST RSTB PD PDB

* bias from the 20 uA sunk at IB
XMPB IBC IB VDD VDD sky130_fd_pr__pfet_01v8 W=22.8 L=1 nf=2 ad=3.306 as=6.612 pd=23.38 ps=46.76 $ 20 uA, density of the folding sources at their L
XMPBC IB VCPS IBC VDD sky130_fd_pr__pfet_01v8 W=15.6 L=0.35 nf=2 ad=2.262 as=4.524 pd=16.18 ps=32.36 $ density of the cascodes, so the diode sees the drain voltage of the folding sources
* The two mirrors below have no cascode: a cascode gated by VCPS, which itself comes from
* VBN, would give the bias a second state with no current.
XMPM1 VBN IB VDD VDD sky130_fd_pr__pfet_01v8 W=11.4 L=1 nf=1 ad=3.31 as=3.31 pd=23.38 ps=23.38 $ 10 uA into the NMOS reference, same L as the diode
XMPM2 VCN IB VDD VDD sky130_fd_pr__pfet_01v8 W=11.4 L=1 nf=1 ad=3.31 as=3.31 pd=23.38 ps=23.38 $ 10 uA into the NMOS cascode bias, same L as the diode
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, L of tail and sinks
XMNCB VCN VCN RNS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.35 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ cascode density
XRN1 RNS RN1 VSS sky130_fd_pr__res_high_po w=1 l=31 $ 30 kohm in three segments, sinks get 0.3 V of drain swing
XRN2 RN1 RN2 VSS sky130_fd_pr__res_high_po w=1 l=31 $ second segment
XRN3 RN2 VSS VSS sky130_fd_pr__res_high_po w=1 l=31 $ third segment
XMN3 VCPS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA out of the PMOS cascode bias
* The PMOS cascode bias diode runs at half the cascode density, so its gate sits lower
* by an amount that grows with temperature. That cancels most of the rise of XRP with
* temperature and keeps the folding sources 75 to 130 mV clear of Vdsat at every corner.
XMPCB VCPS VCPS RPS VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ half the cascode density
XRP1 VDD RP1 VSS sky130_fd_pr__res_high_po w=1 l=30 $ 29 kohm in three segments, about 0.26 V across the folding sources at tt
XRP2 RP1 RP2 VSS sky130_fd_pr__res_high_po w=1 l=30 $ second segment
XRP3 RP2 RPS VSS sky130_fd_pr__res_high_po w=1 l=30 $ third segment

* input pair and tail
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ 22.5 reference units, 230 uA at tt, long like the sinks
XMIP FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8 W=140 L=1.2 nf=20 ad=20.3 as=20.3 pd=145.8 ps=145.8 $ area for offset, moderate inversion (gm/ID 18 /V at tt), long for flicker noise
XMIN FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8 W=140 L=1.2 nf=20 ad=20.3 as=20.3 pd=145.8 ps=145.8 $ area for offset, moderate inversion (gm/ID 18 /V at tt), long for flicker noise

* folding sources under CMFB control, and PMOS cascodes
* The mirror from XMPB gives 175 uA against the 162.5 uA that the input pair and the cascode
* branch take. The common-mode loop absorbs the difference by holding CTL about 7 mV above
* IB, so each source carries 162 uA at tt.
XMPFP FOLDP CTL VDD VDD sky130_fd_pr__pfet_01v8 W=200 L=1 nf=20 ad=29 as=29 pd=205.8 ps=205.8 $ area for offset, gate area kept small for wake-up
XMPFN FOLDN CTL VDD VDD sky130_fd_pr__pfet_01v8 W=200 L=1 nf=20 ad=29 as=29 pd=205.8 ps=205.8 $ area for offset, gate area kept small for wake-up
XMPCP OUTP VCPS FOLDP VDD sky130_fd_pr__pfet_01v8 W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 50 uA, wide for a low Vdsat at 1.1 V out and ss_hot
XMPCN OUTN VCPS FOLDN VDD sky130_fd_pr__pfet_01v8 W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 50 uA, wide for a low Vdsat at 1.1 V out and ss_hot

* NMOS cascodes and sinks
XMNCP OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 50 uA
XMNCN OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 50 uA
XMSP SINKP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 50 uA, long and wide for offset
XMSN SINKN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 50 uA, long and wide for offset

* CMFB: Cc senses the outputs, Cs carries VCM against the PMOS bias in p2 and joins Cc in p1
* The control node sits at a PMOS gate level (0.35 V at ss_cold, under 1 V at ff_hot), which
* plain switches pass at every corner. A bootstrap switch would take its boost charge from
* this node on every turn-on.
XCCP OUTP CTL sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 250 fF
XCCN OUTN CTL sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 250 fF
XCSP CSAP CSBP sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 $ 125 fF, half of Cc
XCSN CSAN CSBN sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 $ 125 fF, half of Cc
XBCM VDD VSS P2 P2B VCM GATECM bootstrap_switch
XBOP VDD VSS P1 P1B OUTP GATEP bootstrap_switch
XBON VDD VSS P1 P1B OUTN GATEN bootstrap_switch
XSAP2 VCM GATECM CSAP VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted, VCM is mid-rail
XSAN2 VCM GATECM CSAN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted, VCM is mid-rail
XSAP1 OUTP GATEP CSAP VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted, the output swings through mid-rail
XSAN1 OUTN GATEN CSAN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted, the output swings through mid-rail
XNBP2 CSBP P2 IB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 125 fF in a few ns
XPBP2 CSBP P2B IB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, helps at ff_hot
XNBN2 CSBN P2 IB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 125 fF in a few ns
XPBN2 CSBN P2B IB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, helps at ff_hot
XNBP1 CSBP P1 CTL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little charge injection
XPBP1 CSBP P1B CTL VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little charge injection
XNBN1 CSBN P1 CTL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little charge injection
XPBN1 CSBN P1B CTL VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little charge injection

* reset holds the control node at the PMOS bias
XNRST CTL RST IB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held for cycles, speed is free
XPRST CTL RSTB IB VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held for cycles, speed is free

* power-down, every bias gate to its off rail
XMDPB IB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
XMDPC VCPS PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
XMDCT CTL PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, its leakage at 125 C lands on a capacitive node
XMDNB VBN PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
XMDNC VCN PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static

.ends ota

* ota: fully differential folded cascode with NMOS input and switched-capacitor CMFB
.subckt ota VDD VSS INP INN OUTP OUTN IB VCM P1 P1B P2 P2B RST RSTB PD PDB

* bias from the 20 uA sunk at IB
XMPB IBC IB VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=1.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 20 uA, unit density of the folding sources
XMPBC IB VCPS IBC VDD sky130_fd_pr__pfet_01v8 W=6.6 L=0.35 nf=1 ad=1.91 as=1.91 pd=13.78 ps=13.78 $ gives the diode the drain voltage of the folding sources
* The two mirrors below have no cascode: a cascode gated by VCPS, which itself comes from
* VBN, would give the bias a second state with no current.
XMPM1 VBN IB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA into the NMOS reference
XMPM2 VCN IB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA into the NMOS cascode bias
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, unit density of tail and sinks
XMNCB VCN VCN RNS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.35 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ cascode density
XRN RNS VSS VSS sky130_fd_pr__res_high_po w=1 l=93 $ 30 kohm, sinks get 0.3 V of drain swing
XMN3 VCPS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA out of the PMOS cascode bias
XMPCB VCPS VCPS RPS VDD sky130_fd_pr__pfet_01v8 W=32 L=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode density
XRP VDD RPS VSS sky130_fd_pr__res_high_po w=1 l=111 $ 30 kohm, folding sources get 0.3 V

* input pair and tail
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=150 L=2 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 180 uA, sixteen reference units on an uncascoded 11 uA
XMIP FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8 W=140 L=1.2 nf=1 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ low Vgs for the tail at ss_cold, long for flicker noise
XMIN FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8 W=140 L=1.2 nf=1 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ low Vgs for the tail at ss_cold, long for flicker noise

* folding sources under CMFB control, and PMOS cascodes
XMPFP FOLDP CTL VDD VDD sky130_fd_pr__pfet_01v8 W=210 L=1.5 nf=1 ad=60.9 as=60.9 pd=420.58 ps=420.58 $ 175 uA, low Vdsat for 0.3 V
XMPFN FOLDN CTL VDD VDD sky130_fd_pr__pfet_01v8 W=210 L=1.5 nf=1 ad=60.9 as=60.9 pd=420.58 ps=420.58 $ 175 uA, low Vdsat for 0.3 V
XMPCP OUTP VCPS FOLDP VDD sky130_fd_pr__pfet_01v8 W=40 L=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 65 uA, fast folding pole
XMPCN OUTN VCPS FOLDN VDD sky130_fd_pr__pfet_01v8 W=40 L=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 65 uA, fast folding pole

* NMOS cascodes and sinks
XMNCP OUTP VCN SINKP VSS sky130_fd_pr__nfet_01v8 W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 65 uA
XMNCN OUTN VCN SINKN VSS sky130_fd_pr__nfet_01v8 W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 65 uA
XMSP SINKP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=56 L=2 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 65 uA, with half the tail it matches the folding sources
XMSN SINKN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=56 L=2 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 65 uA, with half the tail it matches the folding sources

* CMFB: Cc senses the outputs, Cs carries VCM against the PMOS bias in p2 and joins Cc in p1
* The control node sits at a PMOS gate level (0.35 V at ss_cold, under 1 V at ff_hot), which
* plain switches pass at every corner. A bootstrap switch would take its boost charge from
* this node on every turn-on.
XCCP OUTP CTL sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 250 fF
XCCN OUTN CTL sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 250 fF
XCSP CSAP CSBP sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 $ 125 fF, half of Cc
XCSN CSAN CSBN sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 $ 125 fF, half of Cc
XSAP2 VDD VSS P2 P2B VCM CSAP bootstrap_switch
XSAN2 VDD VSS P2 P2B VCM CSAN bootstrap_switch
XSAP1 VDD VSS P1 P1B OUTP CSAP bootstrap_switch
XSAN1 VDD VSS P1 P1B OUTN CSAN bootstrap_switch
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

CW1 CTL VSS 10f $ wire load estimate
CW2 FOLDP VSS 10f $ wire load estimate
CW3 FOLDN VSS 10f $ wire load estimate
.ends ota

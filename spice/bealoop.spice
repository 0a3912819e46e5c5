* bealoop: second-order hybrid active-passive delta-sigma modulator, top level
.subckt bealoop VDD VSS VINP VINN VREFP VREFN VCM IREF CLK PD TRIM2 TRIM1 TRIM0
+ D6 D5 D4 D3 D2 D1 D0 VALID

* bias, clocks and sequencing
XBIAS VDD VSS IREF PD IBOTA IBG IBQ bias
XCLK VDD VSS CLK PD P1 P1B P1E P1EB P2 P2B P2E P2EB STB clock_generator
XSEQ VDD VSS CLK PD RST VALID wake_sequencer

* complements of PD and RST
XMPDBP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a dozen gates; long, as it is off under PD
XMPDBN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a dozen gates
XMRSBP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset PMOS gates, about 0.2 pF; long, as it is off under PD
XMRSBN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset PMOS gates, about 0.2 pF

* loop filter
XINT1 VDD VSS VINP VINN VREFP VREFN VCM IBOTA P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB PD PDB
+ D0 D1 D2 D3 D4 D5 D6 Y1P Y1N active_integrator
XINT2 VDD VSS Y1P Y1N GOP GON T3 VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB
+ D0 D1 D2 D3 D4 D5 D6 TRIM0 TRIM1 TRIM2 Y2P Y2N passive_integrator
XGAIN VDD VSS Y2P Y2N GOP GON T3 IBG PD PDB gain_stage

* quantizer
XLAD VDD VSS VREFP VCM PD PDB T0 T1 T2 T3 T4 T5 T6 ladder
XQUANT VDD VSS GOP GON T0 T1 T2 T3 T4 T5 T6 STB IBQ PD D0 D1 D2 D3 D4 D5 D6 quantizer

* wiring
CW1 P1 VSS 150f $ wire load estimate
CW2 P2 VSS 150f $ wire load estimate
CW3 P1E VSS 100f $ wire load estimate
CW4 P2E VSS 100f $ wire load estimate
CW5 STB VSS 50f $ wire load estimate
CW6 GOP VSS 40f $ wire load estimate
CW7 GON VSS 40f $ wire load estimate
CW8 T3 VSS 30f $ wire load estimate
.ends bealoop

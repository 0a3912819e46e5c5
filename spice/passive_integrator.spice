* passive_integrator: compensated passive second integrator with its DAC-B units
* In p1 Cs2 samples y1 against VCM, Cf samples G's output against VLC and the DAC-B units
* park between VCM and VREFN. In p2 all of them share charge with C2, their far plates moved to
* VREFP (or to the DAC's reference), so y2 sits at 1.3 V and only differential charge arrives.
.include trim_array.spice

.subckt passive_integrator VDD VSS Y1P Y1N GOP GON VLC VREFP VREFN VCM
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB D0 D1 D2 D3 D4 D5 D6 TRIM0 TRIM1 TRIM2 Y2P Y2N

* holding capacitors, four units a side matched to Cs2
XC2P0 Y2P VSS sky130_fd_pr__cap_mim_m3_1 W=21.53 L=21.53 $ 0.94 pF, four make C2 = 3.76 pF for alpha = 0.18
XC2P1 Y2P VSS sky130_fd_pr__cap_mim_m3_1 W=21.53 L=21.53 $ C2 unit
XC2P2 Y2P VSS sky130_fd_pr__cap_mim_m3_1 W=21.53 L=21.53 $ C2 unit
XC2P3 Y2P VSS sky130_fd_pr__cap_mim_m3_1 W=21.53 L=21.53 $ C2 unit
XC2N0 Y2N VSS sky130_fd_pr__cap_mim_m3_1 W=21.53 L=21.53 $ C2 unit
XC2N1 Y2N VSS sky130_fd_pr__cap_mim_m3_1 W=21.53 L=21.53 $ C2 unit
XC2N2 Y2N VSS sky130_fd_pr__cap_mim_m3_1 W=21.53 L=21.53 $ C2 unit
XC2N3 Y2N VSS sky130_fd_pr__cap_mim_m3_1 W=21.53 L=21.53 $ C2 unit

* Cs2, top plate to y1 and y2, bottom plate to VCM and VREFP
XCS2P S2AP S2BP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 $ Cs2 = 1.0 pF
XCS2N S2AN S2BN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 $ Cs2 = 1.0 pF
XBS2AP VDD VSS P1 P1B Y1P GS2AP bootstrap_switch
XBS2AN VDD VSS P1 P1B Y1N GS2AN bootstrap_switch
XNS2AP Y1P GS2AP S2AP VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted switch
XNS2AN Y1N GS2AN S2AN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted switch
XBS2B VDD VSS P1E P1EB VCM GS2B bootstrap_switch
XNS2BP VCM GS2B S2BP VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted switch
XNS2BN VCM GS2B S2BN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted switch
XMS2AP S2AP P2B Y2P VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1.2 kohm at 1.3 V, ss_cold
XMS2AN S2AN P2B Y2N VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1.2 kohm at 1.3 V, ss_cold
XMS2BP S2BP P2EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bottom plate opens first
XMS2BN S2BN P2EB VREFP VREFP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bottom plate opens first

* compensation: Cf plates A between G's output (p1) and y2 (p2)
XBFAP VDD VSS P1 P1B GOP GFAP bootstrap_switch
XBFAN VDD VSS P1 P1B GON GFAN bootstrap_switch
XNFAP GOP GFAP CFAP VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted switch
XNFAN GON GFAN CFAN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted switch
XMFAP CFAP P2B Y2P VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 pF only
XMFAN CFAN P2B Y2N VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 pF only
XTRIM VDD VSS CFAP CFAN VLC VREFP P1E P1EB P2E P2EB TRIM0 TRIM1 TRIM2 trim_array

* DAC-B units, b = 0.6: common top plate to VCM in p1 and y2 in p2
XCBP0 CBAP CBBP0 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBP1 CBAP CBBP1 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBP2 CBAP CBBP2 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBP3 CBAP CBBP3 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBP4 CBAP CBBP4 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBP5 CBAP CBBP5 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBP6 CBAP CBBP6 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBN0 CBAN CBBN0 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBN1 CBAN CBBN1 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBN2 CBAN CBBN2 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBN3 CBAN CBBN3 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBN4 CBAN CBBN4 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBN5 CBAN CBBN5 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XCBN6 CBAN CBBN6 sky130_fd_pr__cap_mim_m3_1 W=6.41 L=6.41 $ CB unit 86 fF
XBCBA VDD VSS P1 P1B VCM GCBA bootstrap_switch
XNCBAP VCM GCBA CBAP VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted switch
XNCBAN VCM GCBA CBAN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ boosted switch
XMCBAP CBAP P2B Y2P VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 pF
XMCBAN CBAN P2B Y2N VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 pF

* DAC-B bottom plates park at VREFN in p1e
XMPK0 CBBP0 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK1 CBBP1 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK2 CBBP2 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK3 CBBP3 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK4 CBBP4 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK5 CBBP5 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK6 CBBP6 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK7 CBBN0 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK8 CBBN1 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK9 CBBN2 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK10 CBBN3 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK11 CBBN4 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK12 CBBN5 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V
XMPK13 CBBN6 P1E VREFN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 86 fF at 0.5 V

* DAC-B in p2e: a high D pulls side p down, so its UP outputs serve side n
XDACB VDD VSS VREFP VREFN P2E P2EB D0 D1 D2 D3 D4 D5 D6
+ CBBN0 CBBN1 CBBN2 CBBN3 CBBN4 CBBN5 CBBN6 CBBP0 CBBP1 CBBP2 CBBP3 CBBP4 CBBP5 CBBP6 feedback_dac

* reset to the operating level
XMRSP Y2P RSTB VREFP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.8 pF within a cycle
XMRSN Y2N RSTB VREFP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.8 pF within a cycle

.ends passive_integrator

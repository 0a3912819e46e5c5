switch on-resistance, one switch of each class at the level it passes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bootstrap_switch.spice
.include ../spice/clock_generator.spice

.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9
.param period=195.3125n itest=20u tmeas='10n + 2*period + 80n'

VDD vdd 0 {vdd}

* p1 from the clock generator, released from PD before the first CLK edge
VCLK clks 0 PULSE(0 {vdd} 10n 1n 1n '0.5*period - 1n' {period})
RCLK clks clk 50
VPD pd 0 PWL(0 {vdd} 4n {vdd} 5n 0)
XCG vdd 0 clk pd ck ckb p1e p1eb p2 p2b p2e p2eb stb clock_generator
CCK ck 0 0.5p
CCKB ckb 0 0.5p

* bootstrap switches at 0.9, 1.1 and 1.3 V, each boost circuit driving a group of eight
VIN09 in09 0 0.9
XB09 vdd 0 ck ckb in09 gate09 bootstrap_switch
XS09 in09 gate09 out09 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS09L1 in09 gate09 load09_1 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC09L1 load09_1 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS09L2 in09 gate09 load09_2 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC09L2 load09_2 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS09L3 in09 gate09 load09_3 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC09L3 load09_3 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS09L4 in09 gate09 load09_4 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC09L4 load09_4 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS09L5 in09 gate09 load09_5 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC09L5 load09_5 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS09L6 in09 gate09 load09_6 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC09L6 load09_6 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS09L7 in09 gate09 load09_7 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC09L7 load09_7 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
CL09 out09 0 1p
IL09 out09 0 {itest}

VIN11 in11 0 1.1
XB11 vdd 0 ck ckb in11 gate11 bootstrap_switch
XS11 in11 gate11 out11 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS11L1 in11 gate11 load11_1 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC11L1 load11_1 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS11L2 in11 gate11 load11_2 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC11L2 load11_2 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS11L3 in11 gate11 load11_3 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC11L3 load11_3 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS11L4 in11 gate11 load11_4 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC11L4 load11_4 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS11L5 in11 gate11 load11_5 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC11L5 load11_5 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS11L6 in11 gate11 load11_6 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC11L6 load11_6 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS11L7 in11 gate11 load11_7 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC11L7 load11_7 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
CL11 out11 0 1p
IL11 out11 0 {itest}

VIN13 in13 0 1.3
XB13 vdd 0 ck ckb in13 gate13 bootstrap_switch
XS13 in13 gate13 out13 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS13L1 in13 gate13 load13_1 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC13L1 load13_1 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS13L2 in13 gate13 load13_2 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC13L2 load13_2 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS13L3 in13 gate13 load13_3 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC13L3 load13_3 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS13L4 in13 gate13 load13_4 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC13L4 load13_4 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS13L5 in13 gate13 load13_5 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC13L5 load13_5 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS13L6 in13 gate13 load13_6 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC13L6 load13_6 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XS13L7 in13 gate13 load13_7 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC13L7 load13_7 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
CL13 out13 0 1p
IL13 out13 0 {itest}

* plain PMOS at 1.3 V and plain NMOS at 0.5 V, gates tied on
VINP in13p 0 1.3
XP out13p 0 in13p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CLP out13p 0 1p
ILP out13p 0 {itest}

VINN in05 0 0.5
XN in05 vdd out05 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLN out05 0 1p
ILN out05 0 {itest}

.tran 0.2n {tmeas + 2n}
.meas tran in_boot_0p9 find v(in09) at={tmeas}
.meas tran out_boot_0p9 find v(out09) at={tmeas}
.meas tran in_boot_1p1 find v(in11) at={tmeas}
.meas tran out_boot_1p1 find v(out11) at={tmeas}
.meas tran in_boot_1p3 find v(in13) at={tmeas}
.meas tran out_boot_1p3 find v(out13) at={tmeas}
.meas tran in_pmos_1p3 find v(in13p) at={tmeas}
.meas tran out_pmos_1p3 find v(out13p) at={tmeas}
.meas tran in_nmos_0p5 find v(in05) at={tmeas}
.meas tran out_nmos_0p5 find v(out05) at={tmeas}
.meas tran ron_boot_0p9_ohm param='(in_boot_0p9-out_boot_0p9)/itest'
.meas tran ron_boot_1p1_ohm param='(in_boot_1p1-out_boot_1p1)/itest'
.meas tran ron_boot_1p3_ohm param='(in_boot_1p3-out_boot_1p3)/itest'
.meas tran ron_pmos_1p3_ohm param='(in_pmos_1p3-out_pmos_1p3)/itest'
.meas tran ron_nmos_0p5_ohm param='(in_nmos_0p5-out_nmos_0p5)/itest'
.end

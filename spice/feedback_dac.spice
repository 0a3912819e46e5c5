* feedback_dac: reference switches of a 7-unit thermometer DAC
* Each unit plate is driven by a tristate inverter whose rails are the references, so one
* series pair passes VREFP and one passes VREFN. PH/PHB enable the unit; D selects.
.subckt feedback_dac VDD VSS VREFP VREFN PH PHB D0 D1 D2 D3 D4 D5 D6
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UN0 UN1 UN2 UN3 UN4 UN5 UN6
XU0 VDD VSS VREFP VREFN PH PHB D0 UP0 UN0 feedback_dac_unit
XU1 VDD VSS VREFP VREFN PH PHB D1 UP1 UN1 feedback_dac_unit
XU2 VDD VSS VREFP VREFN PH PHB D2 UP2 UN2 feedback_dac_unit
XU3 VDD VSS VREFP VREFN PH PHB D3 UP3 UN3 feedback_dac_unit
XU4 VDD VSS VREFP VREFN PH PHB D4 UP4 UN4 feedback_dac_unit
XU5 VDD VSS VREFP VREFN PH PHB D5 UP5 UN5 feedback_dac_unit
XU6 VDD VSS VREFP VREFN PH PHB D6 UP6 UN6 feedback_dac_unit
.ends feedback_dac

* one unit: UP goes to VREFP and UN to VREFN when D is high, the other way when low
.subckt feedback_dac_unit VDD VSS VREFP VREFN PH PHB D UP UN

* data complement
XMDBP DB D VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small: drives four gates
XMDBN DB D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* UP side, input DB
XMUPE UPP PHB VREFP VREFP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair near 2 kohm at ss_cold against 400 fF
XMUPS UP DB UPP VREFP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ body at VREFP: no body effect at 1.3 V
XMUNS UP DB UPN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes 0.5 V, about 1 kohm at ss_cold
XMUNE UPN PH VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as its series partner

* UN side, input D
XMDPE DNP PHB VREFP VREFP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of the UP side
XMDPS UN D DNP VREFP sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of the UP side
XMDNS UN D DNN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of the UP side
XMDNE DNN PH VREFN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of the UP side
.ends feedback_dac_unit

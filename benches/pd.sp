Bealoop supply current under power-down with CLK running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bealoop.spice
.include ../spice/active_integrator.spice
.include ../spice/trim_array.spice

.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
.param tclk=195.3125n

* supplies and references, each through its source impedance
VDD vdd 0 {vdd}
VREFP_SRC refp_src 0 {vrefp}
RREFP refp_src vrefp 50
VREFN_SRC refn_src 0 {vrefn}
RREFN refn_src vrefn 50
VCM_SRC cm_src 0 {vcm}
RCM cm_src vcm 50
IREF 0 iref {iref}
RIREF iref 0 10meg
CIREF iref 0 1p

* input at +0.37 of full scale, clock running, PD held high
VINP_SRC inp_src 0 {vcm + 0.37*0.4}
RINP inp_src vinp 50
VINN_SRC inn_src 0 {vcm - 0.37*0.4}
RINN inn_src vinn 50
VCLK clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_src clk 50
VPD pd 0 {vdd}
VT2 trim2 0 {vdd}
VT1 trim1 0 0
VT0 trim0 0 0

XDUT vdd 0 vinp vinn vrefp vrefn vcm iref clk pd trim2 trim1 trim0 d6 d5 d4 d3 d2 d1 d0 valid bealoop

* pin loads
CL6 d6 0 20f
CL5 d5 0 20f
CL4 d4 0 20f
CL3 d3 0 20f
CL2 d2 0 20f
CL1 d1 0 20f
CL0 d0 0 20f
CLV valid 0 20f

* ten clock cycles after a settling microsecond
.option klu xmu=0.4
.tran 1n 2.953125u 0 10n
.meas tran i_vdd avg i(VDD) from=1u to=2.953125u
.meas tran i_refp avg i(VREFP_SRC) from=1u to=2.953125u
.meas tran i_refn avg i(VREFN_SRC) from=1u to=2.953125u
.meas tran i_cm avg i(VCM_SRC) from=1u to=2.953125u
.meas tran supply_ua param='(abs(i_vdd) + abs(i_refp) + abs(i_refn) + abs(i_cm))*1e6'
.end

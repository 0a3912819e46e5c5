clock generator phases, gap, early lead, strobe and power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clock_generator.spice

.param vdd=1.8
.param period=195.3125n
.param tedge=10n
.param tpdfall='tedge + 2*period + 1n'

VDD vdd 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} {tedge} 1n 1n '0.5*period - 1n' {period})
RCLK clks clk 50
VPD pd 0 PWL(0 {vdd} {tpdfall} {vdd} 'tpdfall + 1n' 0)

XCG vdd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb stb clock_generator

* switch gates and comparators, wire included
CP1 p1 0 0.5p
CP1B p1b 0 0.5p
CP1E p1e 0 0.5p
CP1EB p1eb 0 0.5p
CP2 p2 0 0.5p
CP2B p2b 0 0.5p
CP2E p2e 0 0.5p
CP2EB p2eb 0 0.5p
CSTB stb 0 0.2p

.tran 0.05n 1000n

* power-down current over one whole clock period
.meas tran ivdd_pd avg i(VDD) from='tedge + period' to='tedge + 2*period'
.meas tran pd_current_ua param='-ivdd_pd*1e6'

* first p1 after release, to show that it is whole
.meas tran p1_first_rise when v(p1)='0.5*vdd' rise=1 td={tpdfall}
.meas tran p1_first_fall when v(p1)='0.5*vdd' fall=1 td={tpdfall}
.meas tran p1_first_width_ns param='(p1_first_fall - p1_first_rise)*1e9'

* steady state, second period after release
.param tw='tedge + 4*period - 40n'

* Non-overlap is taken where each switch is still off (NMOS gate under 10 %, PMOS gate over 90 % of VDD).
.meas tran p1_off when v(p1)='0.1*vdd' fall=1 td={tw}
.meas tran p2_on when v(p2)='0.1*vdd' rise=1 td={tw}
.meas tran p2_off when v(p2)='0.1*vdd' fall=1 td={tw}
.meas tran p1_on when v(p1)='0.1*vdd' rise=1 td={tw}
.meas tran p1b_off when v(p1b)='0.9*vdd' rise=1 td={tw}
.meas tran p2b_on when v(p2b)='0.9*vdd' fall=1 td={tw}
.meas tran p2b_off when v(p2b)='0.9*vdd' rise=1 td={tw}
.meas tran p1b_on when v(p1b)='0.9*vdd' fall=1 td={tw}
.meas tran gap_ns param='1e9*min(min(p2_on - p1_off, p1_on - p2_off), min(p2b_on - p1b_off, p1b_on - p2b_off))'

.meas tran p1_fall when v(p1)='0.5*vdd' fall=1 td={tw}
.meas tran p1e_fall when v(p1e)='0.5*vdd' fall=1 td={tw}
.meas tran p2_fall when v(p2)='0.5*vdd' fall=1 td={tw}
.meas tran p2e_fall when v(p2e)='0.5*vdd' fall=1 td={tw}
.meas tran early_ns param='1e9*min(p1_fall - p1e_fall, p2_fall - p2e_fall)'

.meas tran stb_rise when v(stb)='0.5*vdd' rise=1 td={tw}
.meas tran p2_rise when v(p2)='0.5*vdd' rise=1 td={tw}
.meas tran strobe_to_p2_ns param='(p2_rise - stb_rise)*1e9'

.meas tran p1_rise when v(p1)='0.5*vdd' rise=1 td={tw}
.meas tran p1_width_ns param='(p1_fall - p1_rise)*1e9'
.end

wake-up sequencer on transistors, PD release to RST and VALID
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/wake_sequencer.spice

.param vdd=1.8
.param period=195.3125n
.param tedge=10n
* PD falls this long after a rising CLK edge (negative: before it)
.param pd_phase_ns=1
.param tpdfall='tedge + 3*period'

VDD vdd 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} {tedge} 1n 1n '0.5*period - 1n' {period})
RCLK clks clk 50
VPD pd 0 PWL(0 {vdd} {tpdfall + {pd_phase_ns}*1n} {vdd} {tpdfall + {pd_phase_ns}*1n + 1n} 0)

XSEQ vdd 0 clk pd rst valid wake_sequencer

* analog blocks' reset inverters and the VALID pin, wire included
CRST rst 0 100f
CVALID valid 0 50f

.tran 0.1n 'tpdfall + 9*period'

.meas tran pd_fall when v(pd)='0.5*vdd' fall=1
.meas tran rst_fall when v(rst)='0.5*vdd' fall=1 td={tpdfall}
.meas tran valid_rise when v(valid)='0.5*vdd' rise=1 td={tpdfall}
.meas tran release_us param='(rst_fall - pd_fall)*1e6'
.meas tran valid_us param='(valid_rise - pd_fall)*1e6'
.end

comparator thresholds on the ladder, each comparator stepped through a window about its own tap
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/ladder.spice
.include ../../spice/comparator.spice
.param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
.param period=20n

VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
VREFP refp_src 0 {vrefp}
RREFP refp_src vrefp 50
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm 50
XLAD vdd 0 vrefp vcm pd pdb t0 t1 t2 t3 t4 t5 t6 ladder

* tail bias as in the quantizer: a quarter-size diode on 5 uA, held by 0.5 pF
IBQ vdd vbt 5u
XMBD vbt vbt 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CBT vbt 0 0.5p

* Seven comparators, as the quantizer pairs them with the taps, each fed its nominal threshold
* plus a common staircase, one step a strobe, about the ladder centre where G's CMFB holds its output.
.include staircase.inc
VSTB stb 0 pulse(0 {vdd} 10n 0.2n 0.2n {period/2 - 0.2n} {period})
ESP0 sp0_src 0 vol='v(t3) + (-6*0.4/7 + v(ramp))/2'
ESN0 sn0_src 0 vol='v(t3) - (-6*0.4/7 + v(ramp))/2'
RSP0 sp0_src sp0 1k
RSN0 sn0_src sn0 1k
CSP0 sp0 0 0.2p
CSN0 sn0 0 0.2p
XC0 vdd 0 sp0 sn0 t0 t6 stb vbt q0 qb0 comparator
CQ0 q0 0 5f
CQB0 qb0 0 5f
ESP1 sp1_src 0 vol='v(t3) + (-4*0.4/7 + v(ramp))/2'
ESN1 sn1_src 0 vol='v(t3) - (-4*0.4/7 + v(ramp))/2'
RSP1 sp1_src sp1 1k
RSN1 sn1_src sn1 1k
CSP1 sp1 0 0.2p
CSN1 sn1 0 0.2p
XC1 vdd 0 sp1 sn1 t1 t5 stb vbt q1 qb1 comparator
CQ1 q1 0 5f
CQB1 qb1 0 5f
ESP2 sp2_src 0 vol='v(t3) + (-2*0.4/7 + v(ramp))/2'
ESN2 sn2_src 0 vol='v(t3) - (-2*0.4/7 + v(ramp))/2'
RSP2 sp2_src sp2 1k
RSN2 sn2_src sn2 1k
CSP2 sp2 0 0.2p
CSN2 sn2 0 0.2p
XC2 vdd 0 sp2 sn2 t2 t4 stb vbt q2 qb2 comparator
CQ2 q2 0 5f
CQB2 qb2 0 5f
ESP3 sp3_src 0 vol='v(t3) + (0*0.4/7 + v(ramp))/2'
ESN3 sn3_src 0 vol='v(t3) - (0*0.4/7 + v(ramp))/2'
RSP3 sp3_src sp3 1k
RSN3 sn3_src sn3 1k
CSP3 sp3 0 0.2p
CSN3 sn3 0 0.2p
XC3 vdd 0 sp3 sn3 t3 t3 stb vbt q3 qb3 comparator
CQ3 q3 0 5f
CQB3 qb3 0 5f
ESP4 sp4_src 0 vol='v(t3) + (2*0.4/7 + v(ramp))/2'
ESN4 sn4_src 0 vol='v(t3) - (2*0.4/7 + v(ramp))/2'
RSP4 sp4_src sp4 1k
RSN4 sn4_src sn4 1k
CSP4 sp4 0 0.2p
CSN4 sn4 0 0.2p
XC4 vdd 0 sp4 sn4 t4 t2 stb vbt q4 qb4 comparator
CQ4 q4 0 5f
CQB4 qb4 0 5f
ESP5 sp5_src 0 vol='v(t3) + (4*0.4/7 + v(ramp))/2'
ESN5 sn5_src 0 vol='v(t3) - (4*0.4/7 + v(ramp))/2'
RSP5 sp5_src sp5 1k
RSN5 sn5_src sn5 1k
CSP5 sp5 0 0.2p
CSN5 sn5 0 0.2p
XC5 vdd 0 sp5 sn5 t5 t1 stb vbt q5 qb5 comparator
CQ5 q5 0 5f
CQB5 qb5 0 5f
ESP6 sp6_src 0 vol='v(t3) + (6*0.4/7 + v(ramp))/2'
ESN6 sn6_src 0 vol='v(t3) - (6*0.4/7 + v(ramp))/2'
RSP6 sp6_src sp6 1k
RSN6 sn6_src sn6 1k
CSP6 sp6 0 0.2p
CSN6 sn6 0 0.2p
XC6 vdd 0 sp6 sn6 t6 t0 stb vbt q6 qb6 comparator
CQ6 q6 0 5f
CQB6 qb6 0 5f

* The regeneration sets its own steps; 0.1 ns at most between them, or the latch resolves on numerical error.
.option klu
.tran 0.1n 1u 0 0.1n
.control
set num_threads=1
set numdgt=12
save v(ramp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
run
wrdata comparators.dat v(ramp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.endc
.end

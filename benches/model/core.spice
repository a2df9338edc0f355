pdboost pump_core at 2 uA, phases from bench sources at the drive side's timing and levels
* measure.model_bench puts the drive side's figures ahead of this deck: the clock, each phase's rise
* and fall as a share of the period from dp1's rise, v2, vaux, the lifted level, the load and the run's length.
.param vin={vdd} period={1/freq} edge=20n skew=40n

* input: Vin through 1 kOhm beside 200 pF
Vin vpdsrc 0 {-vin}
Rin vpdsrc vpd 1k
Cpd vpd 0 200p

* plate phases, vpd to v2
Vv2 v2 0 {v2_level}
Vdp1 v2 dp1s pulse({v2_level+vin} 0 0 {edge} {edge} {(p1_fall-p1_rise)*period-edge} {period})
Vdp2 v2 dp2s pulse({v2_level+vin} 0 {p2_rise*period} {edge} {edge} {(p2_fall-p2_rise)*period-edge} {period})
Rdp1 dp1s dp1 1k
Rdp2 dp2s dp2 1k

* drive-domain transfer phases, vpd to v2
Vdq1 v2 dq1s pulse({v2_level+vin} 0 {q1_rise*period} {edge} {edge} {(q1_fall-q1_rise)*period-edge} {period})
Vdq1b dq1bs vpd pulse({v2_level+vin} 0 {q1_rise*period} {edge} {edge} {(q1_fall-q1_rise)*period-edge} {period})
Vdq2 v2 dq2s pulse({v2_level+vin} 0 {q2_rise*period} {edge} {edge} {(q2_fall-q2_rise)*period-edge} {period})
Vdq2b dq2bs vpd pulse({v2_level+vin} 0 {q2_rise*period} {edge} {edge} {(q2_fall-q2_rise)*period-edge} {period})
Rdq1 dq1s dq1 1k
Rdq1b dq1bs dq1b 1k
Rdq2 dq2s dq2 1k
Rdq2b dq2bs dq2b 1k

* lifted phases, gnd to the lifted level
Vlq1 lq1s 0 pulse(0 {lift_level} {q1_rise*period} {edge} {edge} {(q1_fall-q1_rise)*period-edge} {period})
Vlq1b lq1bs 0 pulse({lift_level} 0 {q1_rise*period} {edge} {edge} {(q1_fall-q1_rise)*period-edge} {period})
Vlq2 lq2s 0 pulse(0 {lift_level} {q2_rise*period} {edge} {edge} {(q2_fall-q2_rise)*period-edge} {period})
Vlq2b lq2bs 0 pulse({lift_level} 0 {q2_rise*period} {edge} {edge} {(q2_fall-q2_rise)*period-edge} {period})
Rlq1 lq1s lq1 1k
Rlq1b lq1bs lq1b 1k
Rlq2 lq2s lq2 1k
Rlq2b lq2bs lq2b 1k

* LC1 keys, gnd to vaux; each key falls one skew before its complement rises
Vaux vaux 0 {vaux_level}
Vc1 c1s 0 pulse(0 {vaux_level} {q1_rise*period+skew} {edge} {edge} {(q1_fall-q1_rise)*period-edge-skew} {period})
Vc1b c1bs 0 pulse({vaux_level} 0 {q1_rise*period} {edge} {edge} {(q1_fall-q1_rise)*period-edge+skew} {period})
Vc2 c2s 0 pulse(0 {vaux_level} {q2_rise*period+skew} {edge} {edge} {(q2_fall-q2_rise)*period-edge-skew} {period})
Vc2b c2bs 0 pulse({vaux_level} 0 {q2_rise*period} {edge} {edge} {(q2_fall-q2_rise)*period-edge+skew} {period})
Rc1 c1s c1 1k
Rc1b c1bs c1b 1k
Rc2 c2s c2 1k
Rc2b c2bs c2b 1k

* core, LC2 fed from vout
Xdut vpd 0 vout vdrv vaux dp1 dp2 lq1 lq1b lq2 lq2b c1 c1b c2 c2b dq1 dq1b dq2 dq2b pump_core
Vdrv vout vdrv 0
Iload vout 0 {load}

* one MIM unit on 1 nA, for the unit capacitance at this corner
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Iunit 0 unit 1n

* start near the operating point, at the end of p2
.ic v(vpd)={-vin} v(vout)={3*vin-0.15}
+ v(xdut.ba1)=0 v(xdut.ta1)={vin-0.03} v(xdut.ba2)={-vin} v(xdut.ta2)={vin-0.04}
+ v(xdut.ba3)=0 v(xdut.ta3)={3*vin-0.10}
+ v(xdut.bb1)={-vin} v(xdut.tb1)=0 v(xdut.bb2)=0 v(xdut.tb2)={2*vin-0.06}
+ v(xdut.bb3)={-vin} v(xdut.tb3)={2*vin-0.07}

.control
save vout vpd dp1 unit vdrv#branch vin#branch
tran 2n $&stop_time 0 uic
set filetype=binary
write core.raw vout vpd dp1 unit vdrv#branch vin#branch
.endc
.end

* pump_core driven from bench sources at the converter's timing and levels
* Timing is in shares of the period from dp1's rise (p1_rise to q2_fall), the levels are v2_level,
* vaux_level and lift_level, and the deck sets them with freq.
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

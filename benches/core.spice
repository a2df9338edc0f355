pump_core alone at Vin 0.40 V and 2 uA, phases from bench sources

* Clock, v2 and vaux are those that the converter gives at each corner at 2 uA (steady runs of
* 2026-12-23): 156 kHz, 0.695 V and 1.058 V at tt, 142 kHz, 0.706 V and 1.072 V at slow_cold,
* 238 kHz, 0.591 V and 0.937 V at fast_hot. The corner is told apart by its temperature in the
* control section.
.param vin={vdd} v2_level=0.70 vaux_level=1.00 lift={0.85*3*vin}
.param freq=200k period={1/freq} edge=20n gap=70n nest=250n skew=40n
.param width={period/2-gap-edge} qwidth={width-2*nest}

* input: Vin through 1 kOhm beside 200 pF
Vin vpdsrc 0 {-vin}
Rin vpdsrc vpd 1k
Cpd vpd 0 200p

* drive-domain plate phases, vpd to v2
Vv2 v2 0 {v2_level}
Vdp1 v2 dp1s pulse({v2_level+vin} 0 0 {edge} {edge} {width} {period})
Vdp2 v2 dp2s pulse({v2_level+vin} 0 {period/2} {edge} {edge} {width} {period})
Rdp1 dp1s dp1 1k
Rdp2 dp2s dp2 1k

* lifted transfer phases, nested inside the plate phases
Vlq1 lq1s 0 pulse(0 {lift} {nest} {edge} {edge} {qwidth} {period})
Vlq1b lq1bs 0 pulse({lift} 0 {nest} {edge} {edge} {qwidth} {period})
Vlq2 lq2s 0 pulse(0 {lift} {period/2+nest} {edge} {edge} {qwidth} {period})
Vlq2b lq2bs 0 pulse({lift} 0 {period/2+nest} {edge} {edge} {qwidth} {period})
Rlq1 lq1s lq1 1k
Rlq1b lq1bs lq1b 1k
Rlq2 lq2s lq2 1k
Rlq2b lq2bs lq2b 1k

* drive-domain transfer phases, vpd to v2
Vdq1 v2 dq1s pulse({v2_level+vin} 0 {nest} {edge} {edge} {qwidth} {period})
Vdq1b dq1bs vpd pulse({v2_level+vin} 0 {nest} {edge} {edge} {qwidth} {period})
Vdq2 v2 dq2s pulse({v2_level+vin} 0 {period/2+nest} {edge} {edge} {qwidth} {period})
Vdq2b dq2bs vpd pulse({v2_level+vin} 0 {period/2+nest} {edge} {edge} {qwidth} {period})
Rdq1 dq1s dq1 1k
Rdq1b dq1bs dq1b 1k
Rdq2 dq2s dq2 1k
Rdq2b dq2bs dq2b 1k

* LC1 keys, gnd to vaux; each key falls one skew before its complement rises
Vaux vaux 0 {vaux_level}
Vc1 c1s 0 pulse(0 {vaux_level} {nest+skew} {edge} {edge} {qwidth-skew} {period})
Vc1b c1bs 0 pulse({vaux_level} 0 {nest} {edge} {edge} {qwidth+skew} {period})
Vc2 c2s 0 pulse(0 {vaux_level} {period/2+nest+skew} {edge} {edge} {qwidth-skew} {period})
Vc2b c2bs 0 pulse({vaux_level} 0 {period/2+nest} {edge} {edge} {qwidth+skew} {period})
Rc1 c1s c1 1k
Rc1b c1bs c1b 1k
Rc2 c2s c2 1k
Rc2b c2bs c2b 1k

* core, LC2 fed from vout
Xdut vpd 0 vout vdrv vaux dp1 dp2 lq1 lq1b lq2 lq2b c1 c1b c2 c2b dq1 dq1b dq2 dq2b pump_core
Vdrv vout vdrv 0
Iload vout 0 2u

* start near the operating point, at the end of p2
.ic v(vpd)={-vin} v(vout)={3*vin-0.12}
+ v(xdut.ba1)=0 v(xdut.ta1)={vin-0.03} v(xdut.ba2)={-vin} v(xdut.ta2)={vin-0.04}
+ v(xdut.ba3)=0 v(xdut.ta3)={3*vin-0.10}
+ v(xdut.bb1)={-vin} v(xdut.tb1)=0 v(xdut.bb2)=0 v(xdut.tb2)={2*vin-0.06}
+ v(xdut.bb3)={-vin} v(xdut.tb3)={2*vin-0.07}

.control
let clock = 156e3
let v2_corner = 0.695
let vaux_corner = 1.058
if $temp < 10
  let clock = 142e3
  let v2_corner = 0.706
  let vaux_corner = 1.072
end
if $temp > 50
  let clock = 238e3
  let v2_corner = 0.591
  let vaux_corner = 0.937
end
alterparam freq = $&clock
alterparam v2_level = $&v2_corner
alterparam vaux_level = $&vaux_corner
reset

* 30 cycles to settle, then the mean over 50
let start = 30/clock
let stop = 80/clock
save vout
tran 2n $&stop $&start uic
meas tran vout_v avg v(vout)
.endc
.end

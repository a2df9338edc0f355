aux_pump in a closed loop with the drive shifter, from every node at 0 V

.param freq=200e3 iaux=0.15u iv2=0.15u cycles=100 avg_cycles=10
.param period={1/freq} gap={0.01*period} nest={0.05*period} edge=15n
.param half={period/2 - gap - edge}
.param qhalf={half - 2*nest}

* Input, stepped from 0
Vsource source 0 {-vdd}
Rsource source vpd 1k
Cinput vpd 0 200p
Vprobe_pump vpd vpd_pump 0
Vprobe_shift vpd vpd_shift 0
Vprobe_v2 v2 v2_shift 0

* Plate phases, 1 % gap
Vp1 p1_source vpd PULSE(0 {vdd} {gap/2} {edge} {edge} {half} {period})
Vp1b p1b_source vpd PULSE({vdd} 0 {gap/2} {edge} {edge} {half} {period})
Vp2 p2_source vpd PULSE(0 {vdd} {period/2 + gap/2} {edge} {edge} {half} {period})
Vp2b p2b_source vpd PULSE({vdd} 0 {period/2 + gap/2} {edge} {edge} {half} {period})

* Transfer phases, nested 5 % inside
Vq1 q1_source vpd PULSE(0 {vdd} {gap/2 + nest} {edge} {edge} {qhalf} {period})
Vq1b q1b_source vpd PULSE({vdd} 0 {gap/2 + nest} {edge} {edge} {qhalf} {period})
Vq2 q2_source vpd PULSE(0 {vdd} {period/2 + gap/2 + nest} {edge} {edge} {qhalf} {period})
Vq2b q2b_source vpd PULSE({vdd} 0 {period/2 + gap/2 + nest} {edge} {edge} {qhalf} {period})

Rp1 p1_source p1 1k
Rp1b p1b_source p1b 1k
Rp2 p2_source p2 1k
Rp2b p2b_source p2b 1k
Rq1 q1_source q1 1k
Rq1b q1b_source q1b 1k
Rq2 q2_source q2 1k
Rq2b q2b_source q2b 1k

xpump vpd_pump 0 0 p1 p1b p2 p2b dp1 dp2 v2 vaux aux_pump
xshift vpd_shift 0 v2_shift p1 p1b p2 p2b q1 q1b q2 q2b dp1 dp2 dq1 dq1b dq2 dq2b drive_shifter

* Clock lift inputs, about 20 fF each through the coupling capacitors
Xcdq1 dq1 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xcdq1b dq1b 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xcdq2 dq2 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xcdq2b dq2b 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* pump_core plate driver gates, 60 fF each
Xcdp1 dp1 vpd sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
Xcdp2 dp2 vpd sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48

* Loads
* Current sinks that fade out near 0 V, so the start from 0 V stays physical.
Baux vaux 0 I={iaux}*tanh(v(vaux)/0.05)
Bv2 v2 0 I={iv2}*tanh(v(v2)/0.05)

.csparam vin={vdd}
.csparam tstop={cycles*period}
.csparam tavg={(cycles-avg_cycles)*period}
.csparam iaux_c={iaux}
.csparam iv2_c={iv2}
.tran 2n {cycles*period} 0 20n uic

.control
save v(dp1) v(dp2) v(p1) v(p1b) v(p2) v(p2b) v(v2) v(vaux) v(vpd) v(xpump.pa) v(xpump.pb) v(xpump.g1) v(xpump.g2) v(xpump.ha) v(xpump.hb) v(xpump.ja) v(xpump.jb) v(xpump.ka) v(xpump.kb) v(xpump.wa) v(xpump.wb) v(xpump.ta1) v(xpump.ta2) v(xpump.ta3) v(xpump.tb1) v(xpump.tb2) v(xpump.tb3) v(p1_source) v(p1b_source) v(p2_source) v(p2b_source) i(vprobe_pump) i(vprobe_shift) i(vprobe_v2) i(vp1) i(vp1b) i(vp2) i(vp2b)
run
meas tran vaux_v avg v(vaux) from=$&tavg to=$&tstop
meas tran v2_v avg v(v2) from=$&tavg to=$&tstop
let target90 = 0.9*vaux_v
if vaux_v > 0.05
  meas tran t_vaux90 when v(vaux)=$&target90 rise=1
else
  let t_vaux90 = tstop*1e3
  echo "vaux did not start, t_vaux_90pct_us is 1000 times the run"
end
let pin = v(vpd)*(i(vprobe_pump) + i(vprobe_shift))
meas tran pin_w avg pin from=$&tavg to=$&tstop
let pshift = v(vpd)*i(vprobe_shift)
meas tran ishift_v2 avg i(vprobe_v2) from=$&tavg to=$&tstop
meas tran pshift_w avg pshift from=$&tavg to=$&tstop
let pphase = -(v(p1_source)-v(vpd))*i(vp1) - (v(p1b_source)-v(vpd))*i(vp1b) - (v(p2_source)-v(vpd))*i(vp2) - (v(p2b_source)-v(vpd))*i(vp2b)
meas tran pphase_w avg pphase from=$&tavg to=$&tstop
let iaux_a = iaux_c*tanh(v(vaux)/0.05)
let iv2_a = iv2_c*tanh(v(v2)/0.05)
let pout = v(vaux)*iaux_a + v(v2)*iv2_a
meas tran pout_w avg pout from=$&tavg to=$&tstop
let pideal = -v(vpd)*(3*iaux_a + 2*iv2_a)
meas tran pideal_w avg pideal from=$&tavg to=$&tstop
let t90_us = t_vaux90*1e6
let pin_uw = pin_w*1e6
let pshift_uw = pshift_w*1e6
let pphase_uw = pphase_w*1e6
let pout_uw = pout_w*1e6
let overhead_uw = (pin_w - pideal_w)*1e6
echo "vaux_v = $&vaux_v"
echo "v2_v = $&v2_v"
echo "pin_uw = $&pin_uw"
echo "t_vaux_90pct_us = $&t90_us"
echo "pshift_uw = $&pshift_uw"
let ishift_v2_na = ishift_v2*1e9
echo "ishift_v2_na = $&ishift_v2_na"
echo "pphase_uw = $&pphase_uw"
echo "pout_uw = $&pout_uw"
echo "overhead_uw = $&overhead_uw"

.endc
.end

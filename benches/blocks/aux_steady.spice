aux_pump, drive_shifter, clock_lift and LC1 from bench phases, settled levels

.param freq=130e3 cycles=120 avg_cycles=20 edge=20n
.param period={1/freq}
* p phases span four tenths of the period, q phases the middle two tenths of them
.param p_width={0.4*period - edge} q_width={0.2*period - edge}
.param p2_start={0.5*period} q1_start={0.05*period} q2_start={0.55*period}

* Input, stepped from 0
Vsource source 0 pwl(0 0 1u {-vdd})
Rsource source vpd 1k
Cinput vpd 0 200p
Vprobe_pump vpd vpd_pump 0
Vprobe_shift vpd vpd_shift 0
Vprobe_v2 v2 v2_shift 0
Vprobe_vaux vaux vaux_lc 0

* Input-domain phases through 1 kOhm
Vp1 p1_source vpd PULSE(0 {vdd} 0 {edge} {edge} {p_width} {period})
Vp1b p1b_source vpd PULSE({vdd} 0 0 {edge} {edge} {p_width} {period})
Vp2 p2_source vpd PULSE(0 {vdd} {p2_start} {edge} {edge} {p_width} {period})
Vp2b p2b_source vpd PULSE({vdd} 0 {p2_start} {edge} {edge} {p_width} {period})
Vq1 q1_source vpd PULSE(0 {vdd} {q1_start} {edge} {edge} {q_width} {period})
Vq1b q1b_source vpd PULSE({vdd} 0 {q1_start} {edge} {edge} {q_width} {period})
Vq2 q2_source vpd PULSE(0 {vdd} {q2_start} {edge} {edge} {q_width} {period})
Vq2b q2b_source vpd PULSE({vdd} 0 {q2_start} {edge} {edge} {q_width} {period})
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
xlift 0 dq1 dq1b dq2 dq2b lq1 lq1b lq2 lq2b clock_lift
xlc1 vaux_lc 0 lq1 lq1b lq2 lq2b c1 c1b c2 c2b level_shifter

* pump_core loads: plate-driver gate cells on dp1 and dp2, LC2 gates on the lifted phases,
* cold-start gate cells on LC1's keys
Xcdp1 dp1 vpd sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
Xcdp2 dp2 vpd sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
Xlc2_1 lq1 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xlc2_1b lq1b 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xlc2_2 lq2 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xlc2_2b lq2b 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xkey1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xkey1b c1b 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xkey2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xkey2b c2b 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.csparam vin={vdd}
.csparam period_c={period}
.csparam tstop={cycles*period}
.csparam tavg={(cycles-avg_cycles)*period}
.tran 20n {cycles*period} 0 100n uic

.control
save v(v2) v(vaux) v(vpd) v(dp1) v(dp2) v(p1) v(p2) v(c1) v(c2) v(lq1) v(lq2) v(dq1) v(dq2)
+ v(xpump.pa) v(xpump.pb) v(xpump.g1) v(xpump.g2) v(xpump.bga) v(xpump.bgb)
+ v(xpump.ta1) v(xpump.ta2) v(xpump.ta3) v(xpump.tb1) v(xpump.tb2) v(xpump.tb3)
+ v(xpump.ja) v(xpump.jb) v(xpump.ha) v(xpump.hb) v(xpump.ka) v(xpump.kb)
+ v(xpump.dp2b) v(xpump.dp1b) v(xpump.na) v(xpump.nb) v(xpump.wa) v(xpump.wb)
+ v(xshift.high_p1) v(xshift.low_p1) v(xshift.dp1_mid) v(xshift.high_p2) i(vprobe_pump) i(vprobe_shift) i(vsource) i(vprobe_v2) i(vprobe_vaux)
run
set filetype=binary
write aux_steady.raw

* final levels
meas tran v2_v avg v(v2) from=$&tavg to=$&tstop
meas tran vaux_v avg v(vaux) from=$&tavg to=$&tstop
let pin = v(vpd)*i(vsource)
meas tran pin_w avg pin from=$&tavg to=$&tstop
let pin_uw = -pin_w*1e6
echo "v2_v = $&v2_v"
echo "vaux_v = $&vaux_v"
echo "pin_uw = $&pin_uw"
let ppump = v(vpd)*i(vprobe_pump)
meas tran ppump_w avg ppump from=$&tavg to=$&tstop
let pshift = v(vpd)*i(vprobe_shift)
meas tran pshift_w avg pshift from=$&tavg to=$&tstop
meas tran iv2_a avg i(vprobe_v2) from=$&tavg to=$&tstop
meas tran ivaux_a avg i(vprobe_vaux) from=$&tavg to=$&tstop
let pump_uw = -ppump_w*1e6
let shift_uw = -pshift_w*1e6
let iv2_na = iv2_a*1e9
let ivaux_na = ivaux_a*1e9
echo "pump_uw = $&pump_uw"
echo "shift_uw = $&shift_uw"
echo "iv2_na = $&iv2_na"
echo "ivaux_na = $&ivaux_na"

* start times, in us, 1000 times the run if never reached
let v2_target = 1.6*vin
let vaux_target = 2.4*vin
meas tran t_v2 when v(v2)=$&v2_target rise=1
meas tran t_vaux when v(vaux)=$&vaux_target rise=1
let t_v2_us = t_v2*1e6
let t_vaux_us = t_vaux*1e6
echo "t_v2_us = $&t_v2_us"
echo "t_vaux_us = $&t_vaux_us"
.endc
.end

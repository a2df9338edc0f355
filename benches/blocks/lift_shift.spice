clock_lift and level_shifter (LC1) from drive-domain phases, then clock stop and hold

.param freq=200e3 cycles=8 edge=15n
.param period={1/freq} gap={0.02*period} margin={0.06*period}
.param high={period/2 - gap - 2*margin - edge} low={period/2 + gap + 2*margin - edge}
.param q1_fall={period/2 - gap/2 - margin} q2_rise={period/2 + gap/2 + margin}
.param tclock={cycles*period} tstop={tclock + 6u}

* Rails
Vsource source 0 {-vdd}
Rsource source vpd 1k
Cinput vpd 0 200p
Vv2 v2 0 {2*vdd}
Vaux vaux_source 0 {3*vdd}
Vprobe vaux_source vaux 0

* Drive-domain transfer phases (vpd..v2), nested inside the plate phases
* dq1 starts high and both pairs stop in the en-low state: q1 high, q2 low.
Vdq1 dq1_source vpd PULSE({3*vdd} 0 {q1_fall} {edge} {edge} {low} {period} {cycles})
Vdq1b dq1b_source vpd PULSE(0 {3*vdd} {q1_fall} {edge} {edge} {low} {period} {cycles})
Vdq2 dq2_source vpd PULSE(0 {3*vdd} {q2_rise} {edge} {edge} {high} {period} {cycles})
Vdq2b dq2b_source vpd PULSE({3*vdd} 0 {q2_rise} {edge} {edge} {high} {period} {cycles})
Rdq1 dq1_source dq1 1k
Rdq1b dq1b_source dq1b 1k
Rdq2 dq2_source dq2 1k
Rdq2b dq2b_source dq2b 1k

xlift 0 dq1 dq1b dq2 dq2b lq1 lq1b lq2 lq2b clock_lift
xshift vaux 0 lq1 lq1b lq2 lq2b c1 c1b c2 c2b level_shifter

* LC2 gates inside pump_core, 18 fF on each lifted phase
Xlc2_1 lq1 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xlc2_1b lq1b 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xlc2_2 lq2 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xlc2_2b lq2b 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85

* Bootstrap-cell keys, 50 fF each
Xload1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xload1b c1b 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xload2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xload2b c2b 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Hold test
* After the clock stops, 1 MOhm leaks pull the lifted phases to gnd within a microsecond.
Bleak1 lq1 0 I=v(lq1)*1u*(time > {tclock})
Bleak1b lq1b 0 I=v(lq1b)*1u*(time > {tclock})
Bleak2 lq2 0 I=v(lq2)*1u*(time > {tclock})
Bleak2b lq2b 0 I=v(lq2b)*1u*(time > {tclock})

.csparam vin={vdd}
.csparam period_c={period}
.csparam tclock_c={tclock}
.csparam tstop_c={tstop}
.tran 1n {tstop} 0 10n uic

.control
save v(c1) v(c1b) v(c2) v(c2b) v(dq1) v(dq1b) v(dq2) v(dq2b) v(lq1) v(lq1b) v(lq2) v(lq2b) v(vaux) v(xshift.x1) v(xshift.x1b) v(xshift.x2) v(xshift.x2b) v(dq1b) v(dq2) v(dq2b) v(dq1_source) v(dq1b_source) v(dq2_source) v(dq2b_source) i(vprobe)
run
let t0 = 3*period_c
let t1 = 7*period_c
let mid = 0.5*vin
let half_aux = 1.5*vin

* Lift levels
let t_high = 4*period_c + 0.25*period_c
let t_low = 4*period_c + 0.75*period_c
meas tran lq1_high find v(lq1) at=$&t_high
meas tran lq1_low find v(lq1) at=$&t_low
let lift_ratio = lq1_high/(3*vin)
meas tran lq_min min v(lq1) from=$&t0 to=$&t1

* LC1 delay, dq1 edge to c1 edge
meas tran delay_rise trig v(dq1) val=$&mid td=$&t0 rise=1 targ v(c1) val=$&half_aux td=$&t0 rise=1
meas tran delay_fall trig v(dq1) val=$&mid td=$&t0 fall=1 targ v(c1) val=$&half_aux td=$&t0 fall=1
meas tran delay2_rise trig v(dq2) val=$&mid td=$&t0 rise=1 targ v(c2) val=$&half_aux td=$&t0 rise=1

* LC1 supply current and lift input power
meas tran ivaux avg i(vprobe) from=$&t0 to=$&t1
let plift = v(dq1)*(v(dq1_source)-v(dq1))/1k + v(dq1b)*(v(dq1b_source)-v(dq1b))/1k + v(dq2)*(v(dq2_source)-v(dq2))/1k + v(dq2b)*(v(dq2b_source)-v(dq2b))/1k
meas tran plift_w avg plift from=$&t0 to=$&t1

* Hold after the clock stops
meas tran c1_end find v(c1) at=$&tstop_c
meas tran c1b_end find v(c1b) at=$&tstop_c
meas tran c2_end find v(c2) at=$&tstop_c
meas tran c2b_end find v(c2b) at=$&tstop_c
let hold_margin = min(abs(c1_end - c1b_end), abs(c2_end - c2b_end))

let lq1_high_v = lq1_high
let lift_ratio_v = lift_ratio
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let delay2_rise_ns = delay2_rise*1e9
let ivaux_na = ivaux*1e9
let plift_nw = plift_w*1e9
echo "lq_high_v = $&lq1_high_v"
echo "lq_low_v = $&lq1_low"
echo "lq_min_v = $&lq_min"
echo "lift_ratio = $&lift_ratio_v"
echo "lc1_delay_rise_ns = $&delay_rise_ns"
echo "lc1_delay_fall_ns = $&delay_fall_ns"
echo "lc1_delay2_rise_ns = $&delay2_rise_ns"
echo "lc1_ivaux_na = $&ivaux_na"
echo "lift_power_nw = $&plift_nw"
echo "hold_margin_v = $&hold_margin"

.endc
.end

clock_chain: bias, ring, non-overlap and drive shifter in a chain

* Input, stepped from 0 through 1 kOhm beside 200 pF
Vsource source 0 pwl(0 0 1u 0 2u {-vdd})
Rsource source vpd 1k
Cinput vpd 0 200p

* v2 as the aux pump would give it
Vdrive drive_source 0 {2*vdd}
Rdrive drive_source v2 10k
Cdrive v2 0 10p

* Enable, dropped to vpd near the end to check the held state
Venable enable_source 0 pwl(0 0 120u 0 120.1u {-vdd})
Renable enable_source en 1k

* Supply probes, one per block
Vprobe_bias vpd_bias vpd 0
Vprobe_ring vpd_ring vpd 0
Vprobe_phase vpd_phase vpd 0
Vprobe_shift vpd_shift vpd 0
Vprobe_drive v2 v2_shift 0

Xbias vpd_bias 0 ibias bias_current
Xring vpd_ring 0 ibias en 0 osc tap1 tap2 tap3 ring_oscillator
Xphase vpd_phase 0 osc p1 p1b p2 p2b q1 q1b q2 q2b tap1 tap2 tap3 nonoverlap
Xshift vpd_shift 0 v2_shift p1 p1b p2 p2b q1 q1b q2 q2b dp1 dp2 dq1 dq1b dq2 dq2b drive_shifter

* Loads
* dp: main and aux plate-driver gates, 60 fF each. dq: the clock lift's 206 fF coupling
* capacitor in series with about 22 fF, taken as its 20 fF equivalent.
Xload_dp1 dp1 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
Xload_dp2 dp2 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
Xload_dq1 dq1 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xload_dq1b dq1b 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xload_dq2 dq2 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xload_dq2b dq2b 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

.options num_threads=1
.save v(vpd) v(v2) v(osc) v(p1) v(p2) v(q1) v(q2) v(dp1) v(dp2) v(dq1) v(dq2) v(dq1b)
+ v(dq2b) i(Vprobe_bias) i(Vprobe_ring) i(Vprobe_phase) i(Vprobe_shift) i(Vprobe_drive)

.control
tran 20n 150u uic
let vin = -v(vpd)
meas tran vin_avg avg vin from=60e-6 to=118e-6
let mid = -vin_avg/2
let dmid = vin_avg/2

* Phases at the non-overlap outputs
* Each q edge is searched from an eighth of a period before its p edge, so that a q edge leading
* its p edge gives a negative margin rather than the next cycle's edge.
meas tran tp1r when v(p1)=$&mid rise=1 td=60e-6
meas tran tp1f when v(p1)=$&mid fall=1 td=$&tp1r
meas tran tp2r when v(p2)=$&mid rise=1 td=$&tp1f
meas tran tp2f when v(p2)=$&mid fall=1 td=$&tp2r
meas tran tnext when v(p1)=$&mid rise=1 td=$&tp2f
let period = tnext - tp1r
let f_khz = 1e-3 / period
let lead = period / 8
let from_p1r = tp1r - lead
let from_p1f = tp1f - 3 * lead
let from_p2r = tp2r - lead
let from_p2f = tp2f - 3 * lead
meas tran tq1r when v(q1)=$&mid rise=1 td=$&from_p1r
meas tran tq1f when v(q1)=$&mid fall=1 td=$&from_p1f
meas tran tq2r when v(q2)=$&mid rise=1 td=$&from_p2r
meas tran tq2f when v(q2)=$&mid fall=1 td=$&from_p2f
let m1r = tq1r - tp1r
let m1f = tp1f - tq1f
let m2r = tq2r - tp2r
let m2f = tp2f - tq2f
* Smallest values by pairs: compose reads "1e-6 -2e-6" as one difference.
let margin_1 = (m1r + m1f - abs(m1r - m1f)) / 2
let margin_2 = (m2r + m2f - abs(m2r - m2f)) / 2
let margin = (margin_1 + margin_2 - abs(margin_1 - margin_2)) / 2
let g12 = tp2r - tp1f
let g21 = tnext - tp2f
let gap = (g12 + g21 - abs(g12 - g21)) / 2
let margin_ns = margin * 1e9
let margin_pct = 100 * margin / period
let gap_pct = 100 * gap / period
let duty_p1_pct = 100 * (tp1f - tp1r) / period

* Phases at the drive shifter outputs
meas tran tdp1r when v(dp1)=$&dmid rise=1 td=$&tp1r
meas tran tdp1f when v(dp1)=$&dmid fall=1 td=$&tdp1r
meas tran tdp2r when v(dp2)=$&dmid rise=1 td=$&tdp1f
meas tran tdp2f when v(dp2)=$&dmid fall=1 td=$&tdp2r
let from_dp1r = tdp1r - lead
let from_dp1f = tdp1f - 3 * lead
let from_dp2r = tdp2r - lead
let from_dp2f = tdp2f - 3 * lead
meas tran tdq1r when v(dq1)=$&dmid rise=1 td=$&from_dp1r
meas tran tdq1f when v(dq1)=$&dmid fall=1 td=$&from_dp1f
meas tran tdq2r when v(dq2)=$&dmid rise=1 td=$&from_dp2r
meas tran tdq2f when v(dq2)=$&dmid fall=1 td=$&from_dp2f
let d1r = tdq1r - tdp1r
let d1f = tdp1f - tdq1f
let d2r = tdq2r - tdp2r
let d2f = tdp2f - tdq2f
let drive_margin_1 = (d1r + d1f - abs(d1r - d1f)) / 2
let drive_margin_2 = (d2r + d2f - abs(d2r - d2f)) / 2
let drive_margin = (drive_margin_1 + drive_margin_2 - abs(drive_margin_1 - drive_margin_2)) / 2
let drive_margin_ns = drive_margin * 1e9
let dhigh = 0.3 - vin_avg
meas tran tdp1_off when v(dp1)=$&dhigh fall=1 td=$&tdp1r
meas tran tdp2_on when v(dp2)=$&dhigh rise=1 td=$&tdp1r
meas tran tdp2_off when v(dp2)=$&dhigh fall=1 td=$&tdp2_on
meas tran tdp1_on when v(dp1)=$&dhigh rise=1 td=$&tdp2_on
let dg12 = tdp2_on - tdp1_off
let dg21 = tdp1_on - tdp2_off
let drive_gap = (dg12 + dg21 - abs(dg12 - dg21)) / 2
let drive_gap_pct = 100 * drive_gap / period
let drive_margin_pct = 100 * drive_margin / period
let shift_rise_ns = (tdp1r - tp1r) * 1e9
let shift_fall_ns = (tdp1f - tp1f) * 1e9
meas tran dq1_high_v max v(dq1) from=60e-6 to=118e-6
meas tran dq1_low_v min v(dq1) from=60e-6 to=118e-6
meas tran v2_v avg v(v2) from=60e-6 to=118e-6

* Supply power over whole cycles
let vpd_side = -v(vpd)
meas tran i_bias avg i(Vprobe_bias) from=$&tp1r to=$&tnext
meas tran i_ring avg i(Vprobe_ring) from=$&tp1r to=$&tnext
meas tran i_phase avg i(Vprobe_phase) from=$&tp1r to=$&tnext
let drive_power = i(Vprobe_drive) * (v(v2) - v(vpd))
meas tran p_drive avg drive_power from=$&tp1r to=$&tnext
meas tran i_shift avg i(Vprobe_shift) from=$&tp1r to=$&tnext
let bias_nw = i_bias * vin_avg * 1e9
let ring_nw = i_ring * vin_avg * 1e9
let phase_nw = i_phase * vin_avg * 1e9
let shift_nw = p_drive * 1e9
let swing = v2_v + vin_avg
let shift_load_nw = (2 * 120e-15 + 4 * 20e-15) * swing * swing / period * 1e9
let shift_own_nw = shift_nw - shift_load_nw

* Held state with en at vpd
meas tran p1_held_v find v(p1) at=148e-6
meas tran q1_held_v find v(q1) at=148e-6
meas tran p2_held_v find v(p2) at=148e-6
meas tran q2_held_v find v(q2) at=148e-6
meas tran dp1_held_v find v(dp1) at=148e-6
meas tran dq1_held_v find v(dq1) at=148e-6
meas tran dp2_held_v find v(dp2) at=148e-6
meas tran dq2_held_v find v(dq2) at=148e-6

echo "f_khz = $&f_khz"
echo "margin_ns = $&margin_ns"
echo "margin_pct = $&margin_pct"
echo "gap_pct = $&gap_pct"
echo "duty_p1_pct = $&duty_p1_pct"
echo "drive_margin_ns = $&drive_margin_ns"
echo "drive_margin_pct = $&drive_margin_pct"
echo "drive_gap_pct = $&drive_gap_pct"
echo "shift_rise_ns = $&shift_rise_ns"
echo "shift_fall_ns = $&shift_fall_ns"
echo "bias_nw = $&bias_nw"
echo "ring_nw = $&ring_nw"
echo "phase_nw = $&phase_nw"
echo "shift_nw = $&shift_nw"
echo "shift_load_nw = $&shift_load_nw"
echo "shift_own_nw = $&shift_own_nw"
echo "dq1_high_v = $&dq1_high_v"
echo "dq1_low_v = $&dq1_low_v"
echo "v2_v = $&v2_v"
echo "p1_held_v = $&p1_held_v"
echo "q1_held_v = $&q1_held_v"
echo "p2_held_v = $&p2_held_v"
echo "q2_held_v = $&q2_held_v"
echo "dp1_held_v = $&dp1_held_v"
echo "dq1_held_v = $&dq1_held_v"
echo "dp2_held_v = $&dp2_held_v"
echo "dq2_held_v = $&dq2_held_v"
.endc
.end

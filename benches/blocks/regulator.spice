regulator: thresholds, speed, refresh and current of the regulated-mode comparator

.include cells/bias_current.spice

* Input, dark until 300 us, then stepped to -vdd through 1 kOhm beside 200 pF
Vsource source 0 pwl(0 0 300u 0 301u {-vdd})
Rsource source vpd 1k
Cinput vpd 0 200p
Xbias vpd 0 ibias bias_current

* v2 as the aux pump gives it, with a slow sag to 1.4 vdd for the refresh
Vdrive drive_source 0 pwl(0 0 300u 0 301u {2*vdd} 3000u {2*vdd} 3200u {1.4*vdd} 3400u {2*vdd})
Rdrive drive_source v2 100k
Cdrive v2 0 20p

* vout and reg, each from a source through 1 kOhm
* dark at 1.0 V, reg at gnd with vout at 1.2 V, 0.75 V, slow triangle 0.95 to 1.25 V and back,
* a 40 mV/us rise and fall, 1.15 V for the refresh, then 1.5 V for the stress scan
.param t_up=800u t_top=1800u t_down=2800u t_fast=2850u t_refresh=2950u t_stress=3400u
Vout_source out_source 0 pwl(0 1.0 300u 1.0 301u 1.2 600u 1.2 601u 0.75 700u 0.75 701u 0.95
+ {t_up} 0.95 {t_top} 1.25 {t_down} 0.95 {t_fast} 0.95 {t_fast+6.25u} 1.2 2900u 1.2 2906.25u 0.95
+ {t_refresh} 0.95 {t_refresh+1u} 1.15 {t_stress} 1.15 {t_stress+1u} 1.5 3450u 1.5)
Vreg_source reg_source 0 pwl(0 1.0 300u 1.0 301u 0 600u 0 601u 0.75 700u 0.75 701u 0.95
+ {t_up} 0.95 {t_top} 1.25 {t_down} 0.95 {t_fast} 0.95 {t_fast+6.25u} 1.2 2900u 1.2 2906.25u 0.95
+ {t_refresh} 0.95 {t_refresh+1u} 1.15 {t_stress} 1.15 {t_stress+1u} 1.5 3450u 1.5)
Rout out_source out_feed 1k
Rreg reg_source reg_feed 1k
Vprobe_out out_feed vout 0
Vprobe_reg reg_feed reg 0
Cout vout 0 1p

Xregulator vout reg 0 vpd v2 ibias hold regulator

* hold load: the ring's gates on hold
Xload_up 0 hold 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xload_down vpd hold vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.options num_threads=1
.save v(vpd) v(v2) v(vout) v(reg) v(hold) i(Vprobe_out) i(Vprobe_reg)

.control
tran 50n 3450u uic
meas tran vin avg v(vpd) from=500u to=600u
let mid = vin / 2

* Held level, dark current and the released states
meas tran i_dark avg i(Vprobe_reg) from=250u to=300u
meas tran i_dark_out avg i(Vprobe_out) from=250u to=300u
meas tran hold_dark_v max v(hold) from=250u to=300u
meas tran hold_free_v min v(hold) from=450u to=600u
meas tran i_free_out avg i(Vprobe_out) from=450u to=600u
meas tran hold_low_reg_v min v(hold) from=650u to=700u
meas tran hold_below_v min v(hold) from=750u to=800u

* Thresholds on the slow triangle
meas tran t_hi when v(hold)=$&mid fall=1 td=800u
meas tran v_hi_v find v(vout) at=$&t_hi
meas tran t_lo when v(hold)=$&mid rise=1 td=1800u
meas tran v_lo_v find v(vout) at=$&t_lo
let hysteresis_mv = (v_hi_v - v_lo_v) * 1e3

* Current from reg at 1.06 V in both states
let t_rising = 800e-6 + (1.06 - 0.95) / 0.3e3
let t_falling = 1800e-6 + (1.25 - 1.06) / 0.3e3
let t_rising_end = t_rising + 5e-6
let t_falling_end = t_falling + 5e-6
meas tran i_released avg i(Vprobe_reg) from=$&t_rising to=$&t_rising_end
meas tran i_held avg i(Vprobe_reg) from=$&t_falling to=$&t_falling_end
let i_reg_released_na = i_released * 1e9
let i_reg_held_na = i_held * 1e9
let i_reg_na = (i_reg_released_na + i_reg_held_na + abs(i_reg_released_na - i_reg_held_na)) / 2
let i_dark_na = (i_dark + i_dark_out) * 1e9
let i_free_out_na = i_free_out * 1e9

* Speed at 40 mV/us
meas tran t_rise_cross when v(vout)=$&v_hi_v rise=1 td=2850u
meas tran t_asserted when v(hold)=$&mid fall=1 td=2850u
meas tran t_fall_cross when v(vout)=$&v_lo_v fall=1 td=2900u
meas tran t_released when v(hold)=$&mid rise=1 td=2900u
let t_assert_us = (t_asserted - t_rise_cross) * 1e6
let t_release_us = (t_released - t_fall_cross) * 1e6

* Refresh as v2 sags and recovers
* The window opens 20 us into the sag, where v2 is still near 1.95 Vin. Hold asserts after the step to
* 1.15 V only at about 3000 us at slow_cold and glitches as it asserts at fast_hot, so an earlier window
* reads that edge instead. A hold not asserted there leaves the refresh unmeasured.
let t_sag = 3020e-6
meas tran hold_sag_v find v(hold) at=$&t_sag
if hold_sag_v > mid
  echo "hold is not asserted 20 us into the v2 sag"
  let t_sag = 1
end
meas tran t_refresh when v(hold)=$&mid rise=1 td=$&t_sag
meas tran v2_release_v find v(v2) at=$&t_refresh
meas tran t_refresh_end when v(hold)=$&mid fall=1 td=$&t_refresh
meas tran v2_assert_v find v(v2) at=$&t_refresh_end
let v2_release_vin = -v2_release_v / vin
let v2_assert_vin = -v2_assert_v / vin

echo "v_hi_v = $&v_hi_v"
echo "v_lo_v = $&v_lo_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "i_reg_na = $&i_reg_na"
echo "i_reg_released_na = $&i_reg_released_na"
echo "i_reg_held_na = $&i_reg_held_na"
echo "t_release_us = $&t_release_us"
echo "t_assert_us = $&t_assert_us"
echo "v2_release_v = $&v2_release_v"
echo "v2_release_vin = $&v2_release_vin"
echo "v2_assert_v = $&v2_assert_v"
echo "v2_assert_vin = $&v2_assert_vin"
echo "i_dark_na = $&i_dark_na"
echo "hold_dark_v = $&hold_dark_v"
echo "hold_free_v = $&hold_free_v"
echo "i_free_out_na = $&i_free_out_na"
echo "hold_low_reg_v = $&hold_low_reg_v"
echo "hold_below_v = $&hold_below_v"
.endc

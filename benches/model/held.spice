pdboost drive side held and released from a bench source, with the regulator on v2 and the input
* from every node at 0 V; measure.model_bench puts t_hold, t_release and the run's length ahead of this deck

* input: Vin through 1 kOhm beside 200 pF
vsource source 0 {-vdd}
rsource source vpd 1k
cinput vpd 0 200p
vpin vpd vpd_pin 0

* hold: gnd, then vpd from t_hold to t_release, through 100 kOhm
vhold hold_source 0 pwl(0 0 {t_hold} 0 {t_hold+100n} {-vdd} {t_release} {-vdd} {t_release+100n} 0)
rhold hold_source hold 100k

* clock
xbias vpd_pin 0 ibias bias_current
xring vpd_pin 0 ibias 0 hold osc tap1 tap2 tap3 ring_oscillator
xphase vpd_pin 0 osc p1 p1b p2 p2b q1 q1b q2 q2b tap1 tap2 tap3 nonoverlap

* aux supplies, drive, lift and LC1
xaux vpd_pin 0 0 p1 p1b p2 p2b dp1 dp2 v2 vaux aux_pump
xdrive vpd_pin 0 v2 p1 p1b p2 p2b q1 q1b q2 q2b dp1 dp2 dq1 dq1b dq2 dq2b drive_shifter
xlift 0 dq1 dq1b dq2 dq2b lq1 lq1b lq2 lq2b clock_lift
xshift vaux 0 lq1 lq1b lq2 lq2b c1 c1b c2 c2b level_shifter

* regulator
* vout and reg sit above the upper threshold, so the regulator draws from v2 and the input as it does
* while it holds the converter. Its own hold output drives a copy of the ring's gates and nothing else,
* and its release there marks the refresh level.
vreg reg_source 0 1.2
rreg reg_source reg 1k
xreg reg reg 0 vpd_pin v2 ibias reg_hold regulator
xreg_load_up 0 reg_hold 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreg_load_down vpd_pin reg_hold vpd_pin vpd_pin sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pump_core's inputs, as in drive.spice
xload_dp1 dp1 vpd_pin sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_dp2 dp2 vpd_pin sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_dq1 dq1 vpd_pin sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xload_dq2 dq2 vpd_pin sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xload_dq1b dq1b vpd_pin sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xload_dq2b dq2b vpd_pin sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xload_lq1 lq1 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_lq1b lq1b 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_lq2 lq2 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_lq2b lq2b 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_c1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xload_c2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xload_c1b c1b 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xload_c2b c2b 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

.control
save vpd_pin osc v2 vaux hold reg_hold vpin#branch
tran 50n $&held_stop uic
set filetype=binary
write held.raw vpd_pin osc v2 vaux hold reg_hold vpin#branch
.endc
.end

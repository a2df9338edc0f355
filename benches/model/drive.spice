pdboost drive side at 2 uA: every block but pump_core, loaded with pump_core's inputs
* from every node at 0 V, as the converter's steady run; measure.model_bench sets the run's length

* input: Vin through 1 kOhm beside 200 pF
vsource source 0 {-vdd}
rsource source vpd 1k
cinput vpd 0 200p
vpin vpd vpd_pin 0

* clock
xbias vpd_pin 0 ibias bias_current
xring vpd_pin 0 ibias 0 0 osc tap1 tap2 tap3 ring_oscillator
xphase vpd_pin 0 osc p1 p1b p2 p2b q1 q1b q2 q2b tap1 tap2 tap3 nonoverlap

* aux supplies, drive, lift and LC1
xaux vpd_pin 0 0 p1 p1b p2 p2b dp1 dp2 v2 vaux aux_pump
xdrive vpd_pin 0 v2 p1 p1b p2 p2b q1 q1b q2 q2b dp1 dp2 dq1 dq1b dq2 dq2b drive_shifter
xlift 0 dq1 dq1b dq2 dq2b lq1 lq1b lq2 lq2b clock_lift
xshift vaux 0 lq1 lq1b lq2 lq2b c1 c1b c2 c2b level_shifter

* pump_core's inputs
* Wire capacitance of each port net from the Magic extraction of pump_core, plus its gates: six
* 5 um plate-driver gates on dp (about 60 fF), three coupled pull-up or cold-start gates on dq and
* c (about 8 fF each through their 40 fF cells), two LC2 input gates on each lifted phase.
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
save vpd_pin osc v2 vaux dp1 dp2 dq1 dq2 lq1 lq2 c1 c2 vpin#branch
tran 50n $&drive_stop uic
set filetype=binary
write drive.raw vpd_pin osc v2 vaux dp1 dp2 dq1 dq2 lq1 lq2 c1 c2 vpin#branch
.endc
.end

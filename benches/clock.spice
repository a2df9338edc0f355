pdboost clock: bias, ring and non-overlap generator from the input alone
* every node from 0 V; the frequency is taken over the last 5 cycles

* input: Vin through 1 kOhm beside 200 pF, stepped from 0
vsource source 0 pwl(0 0 1u {-vdd})
rsource source vpd 1k
cinput vpd 0 200p

xbias vpd 0 ibias bias_current
xring vpd 0 ibias 0 0 osc tap1 tap2 tap3 ring_oscillator
xphase vpd 0 osc p1 p1b p2 p2b q1 q1b q2 q2b tap1 tap2 tap3 nonoverlap

* drive-shifter inputs, about 5 fF each
xload_p1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload_p2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload_q1 q1 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xload_q2 q2 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.control
save osc
tran 0.2u 600u uic
set filetype=binary
write clock.raw osc
.endc
.end

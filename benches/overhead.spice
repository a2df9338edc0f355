pdboost overhead power at 2 uA: clock, auxiliary pump and both level shifters
* from every node at 0 V, load applied at 150 us
.include cells/pdboost.spice

* input: Vin through 1 kOhm beside 200 pF
vsource source 0 {-vdd}
rsource source vpd 1k
cinput vpd 0 200p
vpin vpd vpd_ip 0

* pdboost wired out with probes on the core's input and on LC2's supply
xbias vpd_ip 0 ibias bias_current
xring vpd_ip 0 ibias 0 osc tap1 tap2 tap3 ring_oscillator
xphase vpd_ip 0 osc p1 p1b p2 p2b q1 q1b q2 q2b tap1 tap2 tap3 nonoverlap
xaux vpd_ip 0 p1 p1b p2 p2b dp1 dp2 v2 vaux aux_pump
xdrive vpd_ip 0 v2 p1 p1b p2 p2b q1 q1b q2 q2b dp1 dp2 dq1 dq1b dq2 dq2b drive_shifter
xlift 0 dq1 dq1b dq2 dq2b lq1 lq1b lq2 lq2b clock_lift
xshift vaux 0 lq1 lq1b lq2 lq2b c1 c1b c2 c2b level_shifter
vcore vpd_ip vpd_core 0
vdrive vout vdrv 0
xcore vpd_core 0 vout vdrv vaux dp1 dp2 lq1 lq1b lq2 lq2b c1 c1b c2 c2b pump_core

vload vout load 0
iload load 0 pwl(0 0 150u 0 151u 2u)

.control
save vout vpd_ip osc vpin#branch vcore#branch vdrive#branch
tran 50n 650u uic
set filetype=binary
write overhead.raw vout vpd_ip osc vpin#branch vcore#branch vdrive#branch
.endc
.end

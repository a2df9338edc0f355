* pdboost top level

.subckt pdboost vpd gnd vout en reg

* clock
xbias vpd gnd ibias bias_current
xring vpd gnd ibias en hold osc tap1 tap2 tap3 ring_oscillator
xphase vpd gnd osc p1 p1b p2 p2b q1 q1b q2 q2b tap1 tap2 tap3 nonoverlap

* auxiliary supplies
xaux vpd gnd en p1 p1b p2 p2b dp1 dp2 v2 vaux aux_pump

* drive, lift and LC1
xdrive vpd gnd v2 p1 p1b p2 p2b q1 q1b q2 q2b dp1 dp2 dq1 dq1b dq2 dq2b drive_shifter
xlift gnd dq1 dq1b dq2 dq2b lq1 lq1b lq2 lq2b clock_lift
xshift vaux gnd lq1 lq1b lq2 lq2b c1 c1b c2 c2b level_shifter

* regulated mode, supplied from reg
xreg vout reg gnd vpd v2 ibias hold regulator

* main pump with LC2, supplied from vout
xcore vpd gnd vout vout vaux dp1 dp2 lq1 lq1b lq2 lq2b c1 c1b c2 c2b dq1 dq1b dq2 dq2b pump_core

.ends pdboost

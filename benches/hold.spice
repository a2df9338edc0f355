pdboost held state: clock stopped under light, vout on its load capacitor
.include cells/pdboost.spice
.include benches/photodiode.spice

* full light; enable falls at t_stop; vout holds on 100 pF after that
.param t_stop=300u
xlight vpd 0 photodiode irradiance=2.43
vpin vpd vpd_pin 0
ben en_source 0 v = time < t_stop ? 0 : v(vpd)
ren en_source en 1k

xdut vpd_pin 0 vout en 0 pdboost
cload vout 0 100p
.ic v(vout)=1.0

.control
save vout xdut.lq1 xdut.lq1b xdut.lq2 xdut.lq2b xdut.xcore.k1 xdut.xcore.k1b xdut.xcore.k2 xdut.xcore.k2b
+ xdut.xcore.g1_a xdut.xcore.ta1 xdut.xcore.g3_a xdut.xcore.ta3 xdut.xcore.g2_b xdut.xcore.tb2
+ xdut.xcore.cg1_a xdut.xcore.cg3_a xdut.xcore.cg2_b xdut.c2
tran 200n 2.3m uic
meas tran vout_stop find v(vout) at=300u
meas tran vout_end find v(vout) at=2.3m

* lifted phases must have decayed for the check to mean anything
let lifted = vector(4)
let lifted[0] = abs(v(xdut.lq1)[length(time) - 1])
let lifted[1] = abs(v(xdut.lq1b)[length(time) - 1])
let lifted[2] = abs(v(xdut.lq2)[length(time) - 1])
let lifted[3] = abs(v(xdut.lq2b)[length(time) - 1])
let lifted_v = vecmax(lifted)

* LC2 keys in the held phase: q1 on, q2 off
let last = length(time) - 1
let supply = vout[last]
let key_errors = (v(xdut.xcore.k1)[last] lt 0.8 * supply) + (v(xdut.xcore.k1b)[last] gt 0.2 * supply)
let key_errors = key_errors + (v(xdut.xcore.k2)[last] gt 0.2 * supply) + (v(xdut.xcore.k2b)[last] lt 0.8 * supply)

* gate drive of the switches that must stay open, main and cold-start
let drive = vector(8)
let drive[0] = v(xdut.xcore.g1_a)[last] - v(xdut.xcore.ta1)[last]
let drive[1] = v(xdut.xcore.g3_a)[last] - v(xdut.xcore.ta3)[last]
let drive[2] = v(xdut.xcore.g2_b)[last] - v(xdut.xcore.tb2)[last]
let drive[3] = v(xdut.xcore.k2)[last]
let drive[4] = v(xdut.xcore.cg1_a)[last] - v(xdut.xcore.ta1)[last]
let drive[5] = v(xdut.xcore.cg3_a)[last] - v(xdut.xcore.ta3)[last]
let drive[6] = v(xdut.xcore.cg2_b)[last] - v(xdut.xcore.tb2)[last]
let drive[7] = v(xdut.c2)[last]
let off_drive_v = vecmax(drive) * (vecmax(drive) gt 0)
let droop_mv = 1000 * (vout_stop - vout_end) * (vout_stop gt vout_end)
print lifted_v key_errors off_drive_v droop_mv
.endc
.end

pdboost start-up at low input with the inner nodes saved
.include cells/pdboost.spice

vsource source 0 pwl(0 0 1u {-vdd})
rsource source vpd 1k
cinput vpd 0 200p
vpin vpd vpd_pin 0

xdut vpd_pin 0 vout 0 0 pdboost
rload vout 0 10meg
cload vout 0 50p

.control
save vout vpd xdut.v2 xdut.vaux xdut.dp1 xdut.dp2 xdut.osc xdut.p1 xdut.q1 xdut.q2 xdut.c1 xdut.c2 xdut.lq1 xdut.lq2 xdut.dq1 xdut.dq2 xdut.xcore.ta1 xdut.xcore.ba1 xdut.xcore.cg1_a xdut.xcore.tb3 xdut.xcore.xcboot1_a_clamp
stop when v(vout) > 0.71
tran 50n 1m uic
set filetype=binary
write cold_start_probe.raw
.endc
.end

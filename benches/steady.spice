pdboost steady state at 2 uA, from every node at 0 V, load applied at 150 us
.include cells/pdboost.spice

* input: Vin through 1 kOhm beside 200 pF
vsource source 0 {-vdd}
rsource source vpd 1k
cinput vpd 0 200p
vpin vpd vpd_pin 0

xdut vpd_pin 0 vout 0 0 pdboost
vload vout load 0
iload load 0 pwl(0 0 150u 0 151u 2u)

.control
save vout vpd xdut.osc xdut.vaux xdut.v2 vpin#branch vload#branch
+ xdut.xcore.k1 xdut.xcore.k2 xdut.c1 xdut.c2 xdut.xcore.g1_a xdut.xcore.cg1_a
+ xdut.xcore.ta1 xdut.xcore.ba1 xdut.xcore.g2_a xdut.xcore.cg2_a xdut.xcore.ta2 xdut.xcore.ba2
+ xdut.xcore.g3_a xdut.xcore.cg3_a xdut.xcore.ta3 xdut.xcore.ba3 xdut.xcore.g1_b xdut.xcore.cg1_b
+ xdut.xcore.tb1 xdut.xcore.bb1 xdut.xcore.g2_b xdut.xcore.cg2_b xdut.xcore.tb2 xdut.xcore.bb2
+ xdut.xcore.g3_b xdut.xcore.cg3_b xdut.xcore.tb3 xdut.xcore.bb3
tran 50n 600u uic
set filetype=binary
write steady.raw vout vpd xdut.osc xdut.vaux xdut.v2 vpin#branch vload#branch
+ xdut.xcore.k1 xdut.xcore.k2 xdut.c1 xdut.c2 xdut.xcore.g1_a xdut.xcore.cg1_a
+ xdut.xcore.ta1 xdut.xcore.ba1 xdut.xcore.g2_a xdut.xcore.cg2_a xdut.xcore.ta2 xdut.xcore.ba2
+ xdut.xcore.g3_a xdut.xcore.cg3_a xdut.xcore.ta3 xdut.xcore.ba3 xdut.xcore.g1_b xdut.xcore.cg1_b
+ xdut.xcore.tb1 xdut.xcore.bb1 xdut.xcore.g2_b xdut.xcore.cg2_b xdut.xcore.tb2 xdut.xcore.bb2
+ xdut.xcore.g3_b xdut.xcore.cg3_b xdut.xcore.tb3 xdut.xcore.bb3
.endc
.end

pdboost at full light and 2 uA from every node at 0 V
.include cells/pdboost.spice
.include benches/photodiode.spice

* photodiode stepped from dark to 2.43 mW/cm2 (15 uA) with a 1 us edge
xlight vpd 0 photodiode irradiance=2.43 t_light=1n t_edge=1u
vpin vpd vpd_pin 0

xdut vpd_pin 0 vout 0 0 pdboost
cload vout 0 50p
vload vout load 0
iload load 0 pwl(0 0 1u 2u)

.control
save vout vpd xdut.osc xdut.v2 xdut.vaux
tran 200n 1.5m uic
set filetype=binary
write light_loaded.raw vout vpd xdut.osc xdut.v2 xdut.vaux
.endc
.end

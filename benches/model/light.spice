pdboost under the photodiode at one irradiance and load for 2 ms from every node at 0 V, load applied at 200 us
.include cells/pdboost.spice
.include benches/photodiode.spice

xlight vpd 0 photodiode irradiance={irradiance} t_light=1n t_edge=1u
vpin vpd vpd_pin 0

xdut vpd_pin 0 vout 0 0 pdboost
vload vout load 0
iload load 0 pwl(0 0 200u 0 201u {load})

.control
save vout vpd xdut.osc xdut.vaux xdut.v2 vpin#branch vload#branch
tran 50n 2m uic
set filetype=binary
write light.raw vout vpd xdut.osc xdut.vaux xdut.v2 vpin#branch vload#branch
.endc
.end

pdboost power-up into 500 kOhm and 50 pF from every node at 0 V
.include cells/pdboost.spice

* input: Vin through 1 kOhm beside 200 pF, stepped from 0
vsource source 0 pwl(0 0 1u {-vdd})
rsource source vpd 1k
cinput vpd 0 200p
vpin vpd vpd_pin 0

xdut vpd_pin 0 vout 0 0 pdboost
rload vout 0 500k
cload vout 0 50p

.control
save vout xdut.osc
tran 50n 550u uic
set filetype=binary
write power_up.raw vout xdut.osc
.endc
.end

pdboost overhead power at 2 uA: clock, auxiliary pump and both level shifters
* from every node at 0 V, load applied at 150 us
* measure.overhead_bench places pdboost's blocks at the top level, so that .probe reaches pump_core's pins
.include cells/pdboost.spice

* input: Vin through 1 kOhm beside 200 pF
vsource source 0 {-vdd}
rsource source vpd 1k
cinput vpd 0 200p
vpin vpd vpd_pin 0

xdut vpd_pin 0 vout 0 0 pdboost
vload vout load 0
iload load 0 pwl(0 0 150u 0 151u 2u)

* pump_core's vpd pin (1) and its LC2 supply vdrv (4)
.probe i(xcore:1) i(xcore:4)

.control
save vout vpd_pin xdut.osc vpin#branch xcore:vpd#branch xcore:vdrv#branch
tran 50n 550u uic
set filetype=binary
write overhead.raw vout vpd_pin xdut.osc vpin#branch xcore:vpd#branch xcore:vdrv#branch
.endc
.end

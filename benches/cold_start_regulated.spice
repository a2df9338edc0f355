pdboost start-up in regulated mode at low input into 50 pF and 10 MOhm
.include cells/pdboost.spice

* input: Vin through 1 kOhm beside 200 pF, stepped from 0
vsource source 0 pwl(0 0 1u {-vdd})
rsource source vpd 1k
cinput vpd 0 200p
vpin vpd vpd_pin 0

xdut vpd_pin 0 vout 0 vout pdboost
rload vout 0 10meg
cload vout 0 50p

.control
save vout vpd vpin#branch
* the rows need only the crossings, so the run ends there
stop when v(vout) > 0.71
tran 50n 1m uic
set filetype=binary
write cold_start_regulated.raw vout vpd vpin#branch
.endc
.end

pdboost device stress at Vin 0.50 V with no load
.include cells/pdboost.spice

* input: Vin through 1 kOhm beside 200 pF, no load on vout, from every node at 0 V
vsource source 0 {-vdd}
rsource source vpd 1k
cinput vpd 0 200p
xdut vpd 0 vout 0 0 pdboost

.control
tran 50n 650u 250u uic
set filetype=binary
write stress.raw
.endc
.end

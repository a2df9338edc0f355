pump_core alone at Vin 0.40 V and 2 uA, phases from bench sources

* Defaults for the include; the control section sets each corner's figures
.param freq=191k p1_rise=0 p1_fall=0.41 p2_rise=0.53 p2_fall=0.88 q1_rise=0.13 q1_fall=0.39
+ q2_rise=0.60 q2_fall=0.79 v2_level=0.71 vaux_level=1.08 lift_level=1.05
.include benches/core_phases.inc
Iload vout 0 2u

* start near the operating point, at the end of p2
.ic v(vpd)={-vin} v(vout)={3*vin-0.12}
+ v(xdut.ba1)=0 v(xdut.ta1)={vin-0.03} v(xdut.ba2)={-vin} v(xdut.ta2)={vin-0.04}
+ v(xdut.ba3)=0 v(xdut.ta3)={3*vin-0.10}
+ v(xdut.bb1)={-vin} v(xdut.tb1)=0 v(xdut.bb2)=0 v(xdut.tb2)={2*vin-0.06}
+ v(xdut.bb3)={-vin} v(xdut.tb3)={2*vin-0.07}

.control
* Converter's drive at 2 uA, a row a corner, told apart by temperature
* The figures are the .param lines at the head of core.sp in the model bench's run folder
* (signoff sim signoff/boost.toml model --corner CORNER). Shares are of the period from dp1's rise.
* columns: freq p1_fall p2_rise p2_fall q1_rise q1_fall q2_rise q2_fall v2_level vaux_level lift_level
compose drive_tt values 193.5e3 0.4081 0.5297 0.8916 0.1356 0.3852 0.6029 0.7933 0.7195 1.0863 1.0537
compose drive_sc values 175.6e3 0.4310 0.5502 0.9606 0.1461 0.3998 0.5988 0.8076 0.7250 1.0942 1.0553
compose drive_fh values 267.9e3 0.4235 0.5015 0.8081 0.0809 0.3787 0.6117 0.7935 0.6858 1.0472 1.0207
let drive = drive_tt
if $temp < 10
  let drive = drive_sc
end
if $temp > 50
  let drive = drive_fh
end

set names = ( freq p1_fall p2_rise p2_fall q1_rise q1_fall q2_rise q2_fall v2_level vaux_level lift_level )
let n = 0
foreach name $names
  let value = drive[n]
  alterparam $name = $&value
  let n = n + 1
end
reset

* 30 cycles to settle, then the mean over 50
let clock = drive[0]
let start = 30/clock
let stop = 80/clock
save vout
tran 2n $&stop $&start uic
meas tran vout_v avg v(vout)
.endc
.end

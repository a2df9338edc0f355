pdboost pump_core at 2 uA, phases from bench sources at the drive side's timing and levels
* measure.model_bench puts the drive side's figures ahead of this deck: the clock, each phase's rise
* and fall as a share of the period from dp1's rise, v2, vaux, the lifted level, the load and the run's length.
.include benches/core_phases.inc
Iload vout 0 {load}

* one MIM unit on 1 nA, for the unit capacitance at this corner
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Iunit 0 unit 1n

* start near the operating point, at the end of p2
.ic v(vpd)={-vin} v(vout)={3*vin-0.15}
+ v(xdut.ba1)=0 v(xdut.ta1)={vin-0.03} v(xdut.ba2)={-vin} v(xdut.ta2)={vin-0.04}
+ v(xdut.ba3)=0 v(xdut.ta3)={3*vin-0.10}
+ v(xdut.bb1)={-vin} v(xdut.tb1)=0 v(xdut.bb2)=0 v(xdut.tb2)={2*vin-0.06}
+ v(xdut.bb3)={-vin} v(xdut.tb3)={2*vin-0.07}

.control
save vout vpd dp1 unit vdrv#branch vin#branch
tran 2n $&stop_time 0 uic
set filetype=binary
write core.raw vout vpd dp1 unit vdrv#branch vin#branch
.endc
.end

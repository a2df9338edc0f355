pump_core cold start into 50 pF and 1 MOhm

.param vin={vdd} freq=200k period={1/freq} edge=15n gap=70n nest=250n
.param width={period/2-gap-edge} qwidth={width-2*nest}
.param vaux_level={2.7*vin} lift={2.55*vin}

.include benches/blocks/pump_core_phases.inc
Cload vout 0 50p
Rload vout 0 1meg

* every node from 0 V; vaux, v2 and the phases start at once
.control
save v(vout) v(vaux)
tran 5n 500u uic
meas tran t_0v9 when v(vout)=0.9 rise=1
meas tran vout_end avg v(vout) from=490u to=500u
let t_0v9_us = 1e6*t_0v9
print t_0v9_us
.endc
.end

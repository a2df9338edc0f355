bias_zero: bias_current from its zero-current state

* Input at its level, through 1 kOhm beside 200 pF
Vsource source 0 {-vdd}
Rsource source vpd 1k
Cinput vpd 0 200p

.include benches/bias_load.inc

* Zero-current state
* vpd is at its level, error and gate_n sit at vpd and ibias at gnd, so no unit conducts. The
* detector sits where that state holds it (sense at vpd, start at gnd, run at vpd). feed starts at
* vpd, its worst case, so that Xfeed has to charge it before error moves.
.ic v(vpd)={-vdd} v(xbias.error)={-vdd} v(xbias.gate_n)={-vdd} v(ibias)=0 v(load_drain)={-vdd}
+ v(xbias.sense)={-vdd} v(xbias.start)=0 v(xbias.run)={-vdd} v(xbias.feed)={-vdd}

.options num_threads=1
.save i(Vprobe)

.control
tran 0.1u 200u uic
let current = i(Vprobe)
meas tran ibias_final avg current from=150e-6 to=200e-6
let band = abs(current - ibias_final) gt 0.1*abs(ibias_final)
let late = time * band
let t_settle_us = vecmax(late) * 1e6
* A reference that never started carries only leakage, which sits still and would read as settled.
if ibias_final < 1e-10
  let t_settle_us = 200
end
let ibias_na = ibias_final * 1e9
echo "t_settle_us = $&t_settle_us"
echo "ibias_na = $&ibias_na"
.endc
.end

bias_start: bias_current start-up from every node at 0 V

* Input, stepped from 0 through 1 kOhm beside 200 pF
Vsource source 0 pwl(0 0 1u 0 2u {-vdd})
Rsource source vpd 1k
Cinput vpd 0 200p

.include benches/bias_load.inc

.options num_threads=1
.save i(Vprobe) v(vpd)

.control
tran 0.1u 200u uic
let current = i(Vprobe)
meas tran ibias_final avg current from=150e-6 to=200e-6
let band = abs(current - ibias_final) gt 0.1*abs(ibias_final)
let late = time * band
let t_settle_us = (vecmax(late) - 1e-6) * 1e6
* A reference that never started carries only leakage, which sits still and would read as settled.
if ibias_final < 1e-10
  let t_settle_us = 199
end
let ibias_na = ibias_final * 1e9
echo "t_settle_us = $&t_settle_us"
echo "ibias_na = $&ibias_na"
.endc
.end

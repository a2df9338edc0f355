bias_start: bias_current start-up from every node at 0 V

* Input, stepped from 0 through 1 kOhm beside 200 pF
Vsource source 0 pwl(0 0 1u 0 2u {-vdd})
Rsource source vpd 1k
Cinput vpd 0 200p

Xbias vpd 0 ibias bias_current

* Load: one of the ring's sink-bias copies into a native diode, probed at its source
* The ring feeds its w=1 l=25 diode from two copies; one here.
Vprobe 0 load_source 0
Xload load_drain ibias load_source 0 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_diode load_drain load_drain vpd vpd sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The ring's other 26 units on ibias, as gate load only
Xring_gates 0 ibias 0 0 sky130_fd_pr__pfet_01v8_lvt w=104 l=1 nf=26 ad=30.2 as=30.2 pd=209.6 ps=209.6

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

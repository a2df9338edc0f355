pump_core dark leakage with enable low

* Vin dark, v2 and vaux decayed, lifted phases decaying to gnd after q1 was last high
Vin vpdsrc 0 0
Rin vpdsrc vpd 1k
Cpd vpd 0 200p
Vv2 v2 0 0
Vaux vaux 0 0
Rdp1 v2 dp1 1k
Rdp2 vpd dp2 1k
Vlq1 lq1s 0 pwl(0 1.0 2u 1.0 12u 0)
Rlq1 lq1s lq1 1k
Rlq1b lq1b 0 1k
Rlq2 lq2 0 1k
Vlq2b lq2bs 0 pwl(0 1.0 2u 1.0 12u 0)
Rlq2b lq2bs lq2b 1k
* dq phases held as en low leaves them: dq1 high, dq2 low
Rdq1 v2 dq1 1k
Rdq1b vpd dq1b 1k
Rdq2 vpd dq2 1k
Rdq2b v2 dq2b 1k
Rc1 vaux c1 1k
Rc1b vaux c1b 1k
Rc2 vaux c2 1k
Rc2b vaux c2b 1k

* vout held at 1.0 V
Vhold vhold 0 1.0
Vprobe vhold vout 0
Xdut vpd 0 vout vdrv vaux dp1 dp2 lq1 lq1b lq2 lq2b c1 c1b c2 c2b dq1 dq1b dq2 dq2b pump_core
Vdrv vout vdrv 0

* start from the state that en low leaves behind (p1 held), so the flying capacitors do not have to
* charge through off switches for seconds before the leakage settles
.ic v(vout)=1.0 v(xdut.ta1)=0 v(xdut.ta2)=0.67 v(xdut.ta3)=0.67 v(xdut.tb1)=0.33 v(xdut.tb2)=0.33 v(xdut.tb3)=1.0
+ v(xdut.g1_a)=0 v(xdut.g2_a)=0.67 v(xdut.g3_a)=0.67 v(xdut.g1_b)=0.33 v(xdut.g2_b)=0.33 v(xdut.g3_b)=1.0
+ v(xdut.cg1_a)=0 v(xdut.cg2_a)=0.67 v(xdut.cg3_a)=0.67 v(xdut.cg1_b)=0.33 v(xdut.cg2_b)=0.33 v(xdut.cg3_b)=1.0

.control
save i(Vprobe) i(Vdrv) v(xdut.k1) v(xdut.k2) v(xdut.ta3) v(xdut.tb3) v(xdut.tb2)
tran 20n 400u uic
meas tran i_hold avg i(Vprobe) from=300u to=400u
meas tran i_lc2 avg i(Vdrv) from=300u to=400u
meas tran k1_end avg v(xdut.k1) from=390u to=400u
meas tran k2_end avg v(xdut.k2) from=390u to=400u
let current_na = 1e9*i_hold
let lc2_na = 1e9*i_lc2
print current_na lc2_na
.endc
.end

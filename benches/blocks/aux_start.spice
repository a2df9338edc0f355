aux_pump start-up from every node at 0 V, then loaded steady state

.param freq=200e3 iaux=0.15u iv2=0.15u cycles=100 avg_cycles=10
.param period={1/freq} gap={0.02*period} edge=15n
.param half={period/2 - gap - edge}

* Input, stepped from 0
Vsource source 0 {-vdd}
Rsource source vpd 1k
Cinput vpd 0 200p
Vprobe vpd vpd_pump 0

* Plate phases, gnd high, with a 2 % gap
Vp1 p1_source vpd PULSE(0 {vdd} {gap/2} {edge} {edge} {half} {period})
Vp1b p1b_source vpd PULSE({vdd} 0 {gap/2} {edge} {edge} {half} {period})
Vp2 p2_source vpd PULSE(0 {vdd} {period/2 + gap/2} {edge} {edge} {half} {period})
Vp2b p2b_source vpd PULSE({vdd} 0 {period/2 + gap/2} {edge} {edge} {half} {period})
Rp1 p1_source p1 1k
Rp1b p1b_source p1b 1k
Rp2 p2_source p2 1k
Rp2b p2b_source p2b 1k

xpump vpd_pump 0 p1 p1b p2 p2b v2 vaux aux_pump

* Loads
* Current sinks that fade out near 0 V, so the start from 0 V stays physical.
Baux vaux 0 I={iaux}*tanh(v(vaux)/0.05)
Bv2 v2 0 I={iv2}*tanh(v(v2)/0.05)

.csparam vin={vdd}
.csparam tstop={cycles*period}
.csparam tavg={(cycles-avg_cycles)*period}
.csparam iaux_c={iaux}
.csparam iv2_c={iv2}
.tran 2n {cycles*period} 0 20n uic

.control
save v(p1b) v(p2b) v(v2) v(vaux) v(vpd) v(xpump.ha) v(xpump.hb) v(xpump.ja) v(xpump.jb) v(xpump.ka) v(xpump.kb) v(xpump.ma) v(xpump.mb) v(xpump.pa) v(xpump.pb) v(xpump.ta1) v(xpump.ta2) v(xpump.ta3) v(xpump.tb1) v(xpump.tb2) v(xpump.tb3) i(vprobe)
run
let target = 2.5*vin
if vecmax(v(vaux)) > target
  meas tran t_vaux when v(vaux)=$&target rise=1
else
  let t_vaux = tstop*1e3
  echo "vaux never reached 2.5 Vin, t_vaux_2p5vin_us is 1000 times the run"
end
meas tran vaux_v avg v(vaux) from=$&tavg to=$&tstop
meas tran v2_v avg v(v2) from=$&tavg to=$&tstop
let target90 = 0.9*vaux_v
meas tran t_vaux90 when v(vaux)=$&target90 rise=1
let pin = v(vpd)*i(vprobe)
meas tran pin_w avg pin from=$&tavg to=$&tstop
let iaux_a = iaux_c*tanh(v(vaux)/0.05)
let iv2_a = iv2_c*tanh(v(v2)/0.05)
let pout = v(vaux)*iaux_a + v(v2)*iv2_a
meas tran pout_w avg pout from=$&tavg to=$&tstop
let pideal = -v(vpd)*(3*iaux_a + 2*iv2_a)
meas tran pideal_w avg pideal from=$&tavg to=$&tstop
let t_us = t_vaux*1e6
echo "t_vaux_2p5vin_us = $&t_us"
let t90_us = t_vaux90*1e6
echo "t_vaux_90pct_us = $&t90_us"
echo "vaux_v = $&vaux_v"
echo "v2_v = $&v2_v"
let pin_uw = pin_w*1e6
echo "pin_uw = $&pin_uw"
let pout_uw = pout_w*1e6
echo "pout_uw = $&pout_uw"
let overhead_uw = (pin_w - pideal_w)*1e6
echo "overhead_uw = $&overhead_uw"

* Stress over every device pair
let worst = 0
set worst_pair = none
let s = vecmax(abs(v(xpump.pa)-v(xpump.ta1)))
if s > worst
  let worst = s
  set worst_pair = Xca1.ab
end
let s = vecmax(abs(v(xpump.pb)-v(xpump.ta2)))
if s > worst
  let worst = s
  set worst_pair = Xca2.ab
end
let s = vecmax(abs(v(xpump.pa)-v(xpump.ta3)))
if s > worst
  let worst = s
  set worst_pair = Xca3.ab
end
let s = vecmax(abs(v(xpump.pb)-v(xpump.tb1)))
if s > worst
  let worst = s
  set worst_pair = Xcb1.ab
end
let s = vecmax(abs(v(xpump.pa)-v(xpump.tb2)))
if s > worst
  let worst = s
  set worst_pair = Xcb2.ab
end
let s = vecmax(abs(v(xpump.pb)-v(xpump.tb3)))
if s > worst
  let worst = s
  set worst_pair = Xcb3.ab
end
let s = vecmax(abs(v(v2)))
if s > worst
  let worst = s
  set worst_pair = Xcv2.ab
end
let s = vecmax(abs(v(vaux)))
if s > worst
  let worst = s
  set worst_pair = Xcvaux.ab
end
let s = vecmax(abs(v(xpump.jb)-v(xpump.ta1)))
if s > worst
  let worst = s
  set worst_pair = Xs0a.dg
end
let s = vecmax(abs(v(xpump.ta1)))
if s > worst
  let worst = s
  set worst_pair = Xs0a.ds
end
let s = vecmax(abs(v(xpump.jb)))
if s > worst
  let worst = s
  set worst_pair = Xs0a.gs
end
let s = vecmax(abs(v(xpump.ha)-v(xpump.ta2)))
if s > worst
  let worst = s
  set worst_pair = Xs1a.dg
end
let s = vecmax(abs(v(xpump.ta1)-v(xpump.ta2)))
if s > worst
  let worst = s
  set worst_pair = Xs1a.ds
end
let s = vecmax(abs(v(xpump.ha)-v(xpump.ta1)))
if s > worst
  let worst = s
  set worst_pair = Xs1a.gs
end
let s = vecmax(abs(v(xpump.ta2)-v(xpump.ta3)))
if s > worst
  let worst = s
  set worst_pair = Xs2a.ds
end
let s = vecmax(abs(v(xpump.ha)-v(xpump.ta3)))
if s > worst
  let worst = s
  set worst_pair = Xs2a.gs
end
let s = vecmax(abs(v(xpump.ka)-v(xpump.ta3)))
if s > worst
  let worst = s
  set worst_pair = Xs3a.dg
end
let s = vecmax(abs(v(vaux)-v(xpump.ta3)))
if s > worst
  let worst = s
  set worst_pair = Xs3a.ds
end
let s = vecmax(abs(v(vaux)-v(xpump.ka)))
if s > worst
  let worst = s
  set worst_pair = Xs3a.gs
end
let s = vecmax(abs(v(xpump.ja)-v(xpump.ta2)))
if s > worst
  let worst = s
  set worst_pair = Xsva.dg
end
let s = vecmax(abs(v(v2)-v(xpump.ta2)))
if s > worst
  let worst = s
  set worst_pair = Xsva.ds
end
let s = vecmax(abs(v(v2)-v(xpump.ja)))
if s > worst
  let worst = s
  set worst_pair = Xsva.gs
end
let s = vecmax(abs(v(xpump.ja)-v(xpump.tb1)))
if s > worst
  let worst = s
  set worst_pair = Xs0b.dg
end
let s = vecmax(abs(v(xpump.tb1)))
if s > worst
  let worst = s
  set worst_pair = Xs0b.ds
end
let s = vecmax(abs(v(xpump.ja)))
if s > worst
  let worst = s
  set worst_pair = Xs0b.gs
end
let s = vecmax(abs(v(xpump.hb)-v(xpump.tb2)))
if s > worst
  let worst = s
  set worst_pair = Xs1b.dg
end
let s = vecmax(abs(v(xpump.tb1)-v(xpump.tb2)))
if s > worst
  let worst = s
  set worst_pair = Xs1b.ds
end
let s = vecmax(abs(v(xpump.hb)-v(xpump.tb1)))
if s > worst
  let worst = s
  set worst_pair = Xs1b.gs
end
let s = vecmax(abs(v(xpump.tb2)-v(xpump.tb3)))
if s > worst
  let worst = s
  set worst_pair = Xs2b.ds
end
let s = vecmax(abs(v(xpump.hb)-v(xpump.tb3)))
if s > worst
  let worst = s
  set worst_pair = Xs2b.gs
end
let s = vecmax(abs(v(xpump.kb)-v(xpump.tb3)))
if s > worst
  let worst = s
  set worst_pair = Xs3b.dg
end
let s = vecmax(abs(v(vaux)-v(xpump.tb3)))
if s > worst
  let worst = s
  set worst_pair = Xs3b.ds
end
let s = vecmax(abs(v(vaux)-v(xpump.kb)))
if s > worst
  let worst = s
  set worst_pair = Xs3b.gs
end
let s = vecmax(abs(v(xpump.jb)-v(xpump.tb2)))
if s > worst
  let worst = s
  set worst_pair = Xsvb.dg
end
let s = vecmax(abs(v(v2)-v(xpump.tb2)))
if s > worst
  let worst = s
  set worst_pair = Xsvb.ds
end
let s = vecmax(abs(v(v2)-v(xpump.jb)))
if s > worst
  let worst = s
  set worst_pair = Xsvb.gs
end
let s = vecmax(abs(v(xpump.ja)-v(xpump.jb)))
if s > worst
  let worst = s
  set worst_pair = Xjna.dg
end
let s = vecmax(abs(v(xpump.ja)-v(xpump.ta1)))
if s > worst
  let worst = s
  set worst_pair = Xjna.ds
end
let s = vecmax(abs(v(xpump.ja)-v(xpump.tb2)))
if s > worst
  let worst = s
  set worst_pair = Xjpa.ds
end
let s = vecmax(abs(v(xpump.jb)-v(xpump.tb1)))
if s > worst
  let worst = s
  set worst_pair = Xjnb.ds
end
let s = vecmax(abs(v(xpump.jb)-v(xpump.ta2)))
if s > worst
  let worst = s
  set worst_pair = Xjpb.ds
end
let s = vecmax(abs(v(xpump.ha)-v(xpump.jb)))
if s > worst
  let worst = s
  set worst_pair = Xhna.dg
end
let s = vecmax(abs(v(xpump.jb)-v(xpump.ta3)))
if s > worst
  let worst = s
  set worst_pair = Xhpa.gs
end
let s = vecmax(abs(v(xpump.hb)-v(xpump.ja)))
if s > worst
  let worst = s
  set worst_pair = Xhnb.dg
end
let s = vecmax(abs(v(xpump.ja)-v(xpump.tb3)))
if s > worst
  let worst = s
  set worst_pair = Xhpb.gs
end
let s = vecmax(abs(v(xpump.ha)-v(xpump.ka)))
if s > worst
  let worst = s
  set worst_pair = Xkna.dg
end
let s = vecmax(abs(v(xpump.ka)-v(xpump.ta2)))
if s > worst
  let worst = s
  set worst_pair = Xkna.ds
end
let s = vecmax(abs(v(xpump.ja)-v(xpump.ka)))
if s > worst
  let worst = s
  set worst_pair = Xkpa.dg
end
let s = vecmax(abs(v(xpump.ka)-v(xpump.tb3)))
if s > worst
  let worst = s
  set worst_pair = Xkpa.ds
end
let s = vecmax(abs(v(xpump.hb)-v(xpump.kb)))
if s > worst
  let worst = s
  set worst_pair = Xknb.dg
end
let s = vecmax(abs(v(xpump.kb)-v(xpump.tb2)))
if s > worst
  let worst = s
  set worst_pair = Xknb.ds
end
let s = vecmax(abs(v(xpump.jb)-v(xpump.kb)))
if s > worst
  let worst = s
  set worst_pair = Xkpb.dg
end
let s = vecmax(abs(v(xpump.kb)-v(xpump.ta3)))
if s > worst
  let worst = s
  set worst_pair = Xkpb.ds
end
let s = vecmax(abs(v(p1b)-v(xpump.ma)))
if s > worst
  let worst = s
  set worst_pair = Xmpa.dg
end
let s = vecmax(abs(v(xpump.ma)-v(xpump.tb1)))
if s > worst
  let worst = s
  set worst_pair = Xmpa.ds
end
let s = vecmax(abs(v(p1b)-v(xpump.tb1)))
if s > worst
  let worst = s
  set worst_pair = Xmpa.gs
end
let s = vecmax(abs(v(xpump.ma)-v(xpump.mb)))
if s > worst
  let worst = s
  set worst_pair = Xmna.dg
end
let s = vecmax(abs(v(vpd)-v(xpump.ma)))
if s > worst
  let worst = s
  set worst_pair = Xmna.ds
end
let s = vecmax(abs(v(vpd)-v(xpump.mb)))
if s > worst
  let worst = s
  set worst_pair = Xmna.gs
end
let s = vecmax(abs(v(p1b)-v(vpd)))
if s > worst
  let worst = s
  set worst_pair = Xmsa.gs
end
let s = vecmax(abs(v(p2b)-v(xpump.mb)))
if s > worst
  let worst = s
  set worst_pair = Xmpb.dg
end
let s = vecmax(abs(v(xpump.mb)-v(xpump.ta1)))
if s > worst
  let worst = s
  set worst_pair = Xmpb.ds
end
let s = vecmax(abs(v(p2b)-v(xpump.ta1)))
if s > worst
  let worst = s
  set worst_pair = Xmpb.gs
end
let s = vecmax(abs(v(p2b)-v(vpd)))
if s > worst
  let worst = s
  set worst_pair = Xmsb.gs
end
let s = vecmax(abs(v(p2b)-v(xpump.pa)))
if s > worst
  let worst = s
  set worst_pair = Xdpa.dg
end
let s = vecmax(abs(v(xpump.pa)))
if s > worst
  let worst = s
  set worst_pair = Xdpa.ds
end
let s = vecmax(abs(v(p2b)))
if s > worst
  let worst = s
  set worst_pair = Xdpa.gs
end
let s = vecmax(abs(v(xpump.ma)-v(xpump.pa)))
if s > worst
  let worst = s
  set worst_pair = Xdna.dg
end
let s = vecmax(abs(v(vpd)-v(xpump.pa)))
if s > worst
  let worst = s
  set worst_pair = Xdna.ds
end
let s = vecmax(abs(v(p1b)-v(xpump.pb)))
if s > worst
  let worst = s
  set worst_pair = Xdpb.dg
end
let s = vecmax(abs(v(xpump.pb)))
if s > worst
  let worst = s
  set worst_pair = Xdpb.ds
end
let s = vecmax(abs(v(p1b)))
if s > worst
  let worst = s
  set worst_pair = Xdpb.gs
end
let s = vecmax(abs(v(xpump.mb)-v(xpump.pb)))
if s > worst
  let worst = s
  set worst_pair = Xdnb.dg
end
let s = vecmax(abs(v(vpd)-v(xpump.pb)))
if s > worst
  let worst = s
  set worst_pair = Xdnb.ds
end
echo "stress_max_v = $&worst"
echo "stress_worst_pair: $worst_pair"
.endc
.end

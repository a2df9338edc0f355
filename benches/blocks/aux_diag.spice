aux_pump, drive_shifter, clock_lift and LC1 from bench phases, power of each aux_pump device

.param freq=130e3 cycles=60 avg_cycles=10 edge=20n
.param period={1/freq}
* p phases span four tenths of the period, q phases the middle two tenths of them
.param p_width={0.4*period - edge} q_width={0.2*period - edge}
.param p2_start={0.5*period} q1_start={0.05*period} q2_start={0.55*period}

* Input, stepped from 0
Vsource source 0 pwl(0 0 1u {-vdd})
Rsource source vpd 1k
Cinput vpd 0 200p
Vprobe_pump vpd vpd_pump 0
Vprobe_shift vpd vpd_shift 0
Vprobe_v2 v2 v2_shift 0
Vprobe_vaux vaux vaux_lc 0

* Input-domain phases through 1 kOhm
Vp1 p1_source vpd PULSE(0 {vdd} 0 {edge} {edge} {p_width} {period})
Vp1b p1b_source vpd PULSE({vdd} 0 0 {edge} {edge} {p_width} {period})
Vp2 p2_source vpd PULSE(0 {vdd} {p2_start} {edge} {edge} {p_width} {period})
Vp2b p2b_source vpd PULSE({vdd} 0 {p2_start} {edge} {edge} {p_width} {period})
Vq1 q1_source vpd PULSE(0 {vdd} {q1_start} {edge} {edge} {q_width} {period})
Vq1b q1b_source vpd PULSE({vdd} 0 {q1_start} {edge} {edge} {q_width} {period})
Vq2 q2_source vpd PULSE(0 {vdd} {q2_start} {edge} {edge} {q_width} {period})
Vq2b q2b_source vpd PULSE({vdd} 0 {q2_start} {edge} {edge} {q_width} {period})
Rp1 p1_source p1 1k
Rp1b p1b_source p1b 1k
Rp2 p2_source p2 1k
Rp2b p2b_source p2b 1k
Rq1 q1_source q1 1k
Rq1b q1b_source q1b 1k
Rq2 q2_source q2 1k
Rq2b q2b_source q2b 1k

xpump vpd_pump 0 0 p1 p1b p2 p2b dp1 dp2 v2 vaux aux_pump
xshift vpd_shift 0 v2_shift p1 p1b p2 p2b q1 q1b q2 q2b dp1 dp2 dq1 dq1b dq2 dq2b drive_shifter
xlift 0 dq1 dq1b dq2 dq2b lq1 lq1b lq2 lq2b clock_lift
xlc1 vaux_lc 0 lq1 lq1b lq2 lq2b c1 c1b c2 c2b level_shifter

* pump_core loads: plate-driver gate cells on dp1 and dp2, LC2 gates on the lifted phases,
* cold-start gate cells on LC1's keys
Xcdp1 dp1 vpd sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
Xcdp2 dp2 vpd sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
Xlc2_1 lq1 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xlc2_1b lq1b 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xlc2_2 lq2 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xlc2_2b lq2b 0 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xkey1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xkey1b c1b 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xkey2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xkey2b c2b 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.csparam vin={vdd}
.csparam period_c={period}
.csparam tstop={cycles*period}
.csparam tavg={(cycles-avg_cycles)*period}
.tran 20n {cycles*period} 0 100n uic

.control
save v(v2) v(vaux) v(vpd) v(dp1) v(dp2) v(p1) v(p2) v(c1) v(c2) v(lq1) v(lq2) v(dq1) v(dq2)
+ v(xpump.pa) v(xpump.pb) v(xpump.g1) v(xpump.g2) v(xpump.bga) v(xpump.bgb)
+ v(xpump.ta1) v(xpump.ta2) v(xpump.ta3) v(xpump.tb1) v(xpump.tb2) v(xpump.tb3)
+ v(xpump.ja) v(xpump.jb) v(xpump.ha) v(xpump.hb) v(xpump.ka) v(xpump.kb)
+ v(xpump.dp2b) v(xpump.dp1b) v(xpump.na) v(xpump.nb) v(xpump.wa) v(xpump.wb)
+ v(xshift.high_p1) v(xshift.low_p1) v(xshift.dp1_mid) v(xshift.high_p2) i(vprobe_pump) i(vprobe_shift) i(vsource) i(vprobe_v2) i(vprobe_vaux)
save @m.xpump.xs0a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xs2a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xs3a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xsva.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xs0b.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xs2b.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xs3b.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xsvb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xn0a.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xn1a.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xn0b.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xn1b.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xm0a.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xm1a.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xm0b.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xm1b.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xjna.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xjpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xjnb.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xjpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xhna.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xhpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xhnb.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xhpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xkna.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xkpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xknb.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xkpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xdna.msky130_fd_pr__nfet_01v8[id] @m.xpump.xuppa.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xdnb.msky130_fd_pr__nfet_01v8[id] @m.xpump.xuppb.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xsdna.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xsupa.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xsdnb.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xsupb.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xwpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xwna.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xwpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xwnb.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xwsa.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xwsb.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xnpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xnna.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xnpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xnnb.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xdp1b_up.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xdp1b_down.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xdp2b_up.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xdp2b_down.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xkg1.msky130_fd_pr__nfet_05v0_nvt[id] @m.xpump.xkg2.msky130_fd_pr__nfet_05v0_nvt[id]
run
set filetype=binary
write aux_diag.raw

* final levels
meas tran v2_v avg v(v2) from=$&tavg to=$&tstop
meas tran vaux_v avg v(vaux) from=$&tavg to=$&tstop
let pin = v(vpd)*i(vsource)
meas tran pin_w avg pin from=$&tavg to=$&tstop
let pin_uw = -pin_w*1e6
echo "v2_v = $&v2_v"
echo "vaux_v = $&vaux_v"
echo "pin_uw = $&pin_uw"
let ppump = v(vpd)*i(vprobe_pump)
meas tran ppump_w avg ppump from=$&tavg to=$&tstop
let pshift = v(vpd)*i(vprobe_shift)
meas tran pshift_w avg pshift from=$&tavg to=$&tstop
meas tran iv2_a avg i(vprobe_v2) from=$&tavg to=$&tstop
meas tran ivaux_a avg i(vprobe_vaux) from=$&tavg to=$&tstop
let pump_uw = -ppump_w*1e6
let shift_uw = -pshift_w*1e6
let iv2_na = iv2_a*1e9
let ivaux_na = ivaux_a*1e9
echo "pump_uw = $&pump_uw"
echo "shift_uw = $&shift_uw"
echo "iv2_na = $&iv2_na"
echo "ivaux_na = $&ivaux_na"

* start times, in us, 1000 times the run if never reached
let v2_target = 1.6*vin
let vaux_target = 2.4*vin
meas tran t_v2 when v(v2)=$&v2_target rise=1
meas tran t_vaux when v(vaux)=$&vaux_target rise=1
let t_v2_us = t_v2*1e6
let t_vaux_us = t_vaux*1e6
echo "t_v2_us = $&t_v2_us"
echo "t_vaux_us = $&t_vaux_us"
* power of each device, in nW
let p_xs0a = @m.xpump.xs0a.msky130_fd_pr__nfet_01v8_lvt[id]*(v(xpump.ta1)-0)
meas tran w_xs0a avg p_xs0a from=$&tavg to=$&tstop
let nw_xs0a = w_xs0a*1e9
echo "nw_xs0a = $&nw_xs0a"
let p_xs2a = @m.xpump.xs2a.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.ta2)-v(xpump.ta3))
meas tran w_xs2a avg p_xs2a from=$&tavg to=$&tstop
let nw_xs2a = w_xs2a*1e9
echo "nw_xs2a = $&nw_xs2a"
let p_xs3a = @m.xpump.xs3a.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.ta3)-v(vaux))
meas tran w_xs3a avg p_xs3a from=$&tavg to=$&tstop
let nw_xs3a = w_xs3a*1e9
echo "nw_xs3a = $&nw_xs3a"
let p_xsva = @m.xpump.xsva.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.ta2)-v(v2))
meas tran w_xsva avg p_xsva from=$&tavg to=$&tstop
let nw_xsva = w_xsva*1e9
echo "nw_xsva = $&nw_xsva"
let p_xs0b = @m.xpump.xs0b.msky130_fd_pr__nfet_01v8_lvt[id]*(v(xpump.tb1)-0)
meas tran w_xs0b avg p_xs0b from=$&tavg to=$&tstop
let nw_xs0b = w_xs0b*1e9
echo "nw_xs0b = $&nw_xs0b"
let p_xs2b = @m.xpump.xs2b.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.tb2)-v(xpump.tb3))
meas tran w_xs2b avg p_xs2b from=$&tavg to=$&tstop
let nw_xs2b = w_xs2b*1e9
echo "nw_xs2b = $&nw_xs2b"
let p_xs3b = @m.xpump.xs3b.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.tb3)-v(vaux))
meas tran w_xs3b avg p_xs3b from=$&tavg to=$&tstop
let nw_xs3b = w_xs3b*1e9
echo "nw_xs3b = $&nw_xs3b"
let p_xsvb = @m.xpump.xsvb.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.tb2)-v(v2))
meas tran w_xsvb avg p_xsvb from=$&tavg to=$&tstop
let nw_xsvb = w_xsvb*1e9
echo "nw_xsvb = $&nw_xsvb"
let p_xn0a = @m.xpump.xn0a.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.ta1)-0)
meas tran w_xn0a avg p_xn0a from=$&tavg to=$&tstop
let nw_xn0a = w_xn0a*1e9
echo "nw_xn0a = $&nw_xn0a"
let p_xn1a = @m.xpump.xn1a.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.ta2)-v(xpump.ta1))
meas tran w_xn1a avg p_xn1a from=$&tavg to=$&tstop
let nw_xn1a = w_xn1a*1e9
echo "nw_xn1a = $&nw_xn1a"
let p_xn0b = @m.xpump.xn0b.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.tb1)-0)
meas tran w_xn0b avg p_xn0b from=$&tavg to=$&tstop
let nw_xn0b = w_xn0b*1e9
echo "nw_xn0b = $&nw_xn0b"
let p_xn1b = @m.xpump.xn1b.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.tb2)-v(xpump.tb1))
meas tran w_xn1b avg p_xn1b from=$&tavg to=$&tstop
let nw_xn1b = w_xn1b*1e9
echo "nw_xn1b = $&nw_xn1b"
let p_xm0a = @m.xpump.xm0a.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.ta1)-0)
meas tran w_xm0a avg p_xm0a from=$&tavg to=$&tstop
let nw_xm0a = w_xm0a*1e9
echo "nw_xm0a = $&nw_xm0a"
let p_xm1a = @m.xpump.xm1a.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.ta2)-v(xpump.ta1))
meas tran w_xm1a avg p_xm1a from=$&tavg to=$&tstop
let nw_xm1a = w_xm1a*1e9
echo "nw_xm1a = $&nw_xm1a"
let p_xm0b = @m.xpump.xm0b.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.tb1)-0)
meas tran w_xm0b avg p_xm0b from=$&tavg to=$&tstop
let nw_xm0b = w_xm0b*1e9
echo "nw_xm0b = $&nw_xm0b"
let p_xm1b = @m.xpump.xm1b.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.tb2)-v(xpump.tb1))
meas tran w_xm1b avg p_xm1b from=$&tavg to=$&tstop
let nw_xm1b = w_xm1b*1e9
echo "nw_xm1b = $&nw_xm1b"
let p_xjna = @m.xpump.xjna.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.ja)-v(xpump.ta1))
meas tran w_xjna avg p_xjna from=$&tavg to=$&tstop
let nw_xjna = w_xjna*1e9
echo "nw_xjna = $&nw_xjna"
let p_xjpa = @m.xpump.xjpa.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.ja)-v(xpump.tb2))
meas tran w_xjpa avg p_xjpa from=$&tavg to=$&tstop
let nw_xjpa = w_xjpa*1e9
echo "nw_xjpa = $&nw_xjpa"
let p_xjnb = @m.xpump.xjnb.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.jb)-v(xpump.tb1))
meas tran w_xjnb avg p_xjnb from=$&tavg to=$&tstop
let nw_xjnb = w_xjnb*1e9
echo "nw_xjnb = $&nw_xjnb"
let p_xjpb = @m.xpump.xjpb.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.jb)-v(xpump.ta2))
meas tran w_xjpb avg p_xjpb from=$&tavg to=$&tstop
let nw_xjpb = w_xjpb*1e9
echo "nw_xjpb = $&nw_xjpb"
let p_xhna = @m.xpump.xhna.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.ha)-v(xpump.ta1))
meas tran w_xhna avg p_xhna from=$&tavg to=$&tstop
let nw_xhna = w_xhna*1e9
echo "nw_xhna = $&nw_xhna"
let p_xhpa = @m.xpump.xhpa.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.ha)-v(xpump.ta3))
meas tran w_xhpa avg p_xhpa from=$&tavg to=$&tstop
let nw_xhpa = w_xhpa*1e9
echo "nw_xhpa = $&nw_xhpa"
let p_xhnb = @m.xpump.xhnb.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.hb)-v(xpump.tb1))
meas tran w_xhnb avg p_xhnb from=$&tavg to=$&tstop
let nw_xhnb = w_xhnb*1e9
echo "nw_xhnb = $&nw_xhnb"
let p_xhpb = @m.xpump.xhpb.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.hb)-v(xpump.tb3))
meas tran w_xhpb avg p_xhpb from=$&tavg to=$&tstop
let nw_xhpb = w_xhpb*1e9
echo "nw_xhpb = $&nw_xhpb"
let p_xkna = @m.xpump.xkna.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.ka)-v(xpump.ta2))
meas tran w_xkna avg p_xkna from=$&tavg to=$&tstop
let nw_xkna = w_xkna*1e9
echo "nw_xkna = $&nw_xkna"
let p_xkpa = @m.xpump.xkpa.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.ka)-v(xpump.tb3))
meas tran w_xkpa avg p_xkpa from=$&tavg to=$&tstop
let nw_xkpa = w_xkpa*1e9
echo "nw_xkpa = $&nw_xkpa"
let p_xknb = @m.xpump.xknb.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.kb)-v(xpump.tb2))
meas tran w_xknb avg p_xknb from=$&tavg to=$&tstop
let nw_xknb = w_xknb*1e9
echo "nw_xknb = $&nw_xknb"
let p_xkpb = @m.xpump.xkpb.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.kb)-v(xpump.ta3))
meas tran w_xkpb avg p_xkpb from=$&tavg to=$&tstop
let nw_xkpb = w_xkpb*1e9
echo "nw_xkpb = $&nw_xkpb"
let p_xdna = @m.xpump.xdna.msky130_fd_pr__nfet_01v8[id]*(v(xpump.pa)-v(vpd))
meas tran w_xdna avg p_xdna from=$&tavg to=$&tstop
let nw_xdna = w_xdna*1e9
echo "nw_xdna = $&nw_xdna"
let p_xuppa = @m.xpump.xuppa.msky130_fd_pr__nfet_01v8_lvt[id]*(0-v(xpump.pa))
meas tran w_xuppa avg p_xuppa from=$&tavg to=$&tstop
let nw_xuppa = w_xuppa*1e9
echo "nw_xuppa = $&nw_xuppa"
let p_xdnb = @m.xpump.xdnb.msky130_fd_pr__nfet_01v8[id]*(v(xpump.pb)-v(vpd))
meas tran w_xdnb avg p_xdnb from=$&tavg to=$&tstop
let nw_xdnb = w_xdnb*1e9
echo "nw_xdnb = $&nw_xdnb"
let p_xuppb = @m.xpump.xuppb.msky130_fd_pr__nfet_01v8_lvt[id]*(0-v(xpump.pb))
meas tran w_xuppb avg p_xuppb from=$&tavg to=$&tstop
let nw_xuppb = w_xuppb*1e9
echo "nw_xuppb = $&nw_xuppb"
let p_xsdna = @m.xpump.xsdna.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.pa)-v(vpd))
meas tran w_xsdna avg p_xsdna from=$&tavg to=$&tstop
let nw_xsdna = w_xsdna*1e9
echo "nw_xsdna = $&nw_xsdna"
let p_xsupa = @m.xpump.xsupa.msky130_fd_pr__nfet_05v0_nvt[id]*(0-v(xpump.pa))
meas tran w_xsupa avg p_xsupa from=$&tavg to=$&tstop
let nw_xsupa = w_xsupa*1e9
echo "nw_xsupa = $&nw_xsupa"
let p_xsdnb = @m.xpump.xsdnb.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.pb)-v(vpd))
meas tran w_xsdnb avg p_xsdnb from=$&tavg to=$&tstop
let nw_xsdnb = w_xsdnb*1e9
echo "nw_xsdnb = $&nw_xsdnb"
let p_xsupb = @m.xpump.xsupb.msky130_fd_pr__nfet_05v0_nvt[id]*(0-v(xpump.pb))
meas tran w_xsupb avg p_xsupb from=$&tavg to=$&tstop
let nw_xsupb = w_xsupb*1e9
echo "nw_xsupb = $&nw_xsupb"
let p_xwpa = @m.xpump.xwpa.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.wa)-v(xpump.ta1))
meas tran w_xwpa avg p_xwpa from=$&tavg to=$&tstop
let nw_xwpa = w_xwpa*1e9
echo "nw_xwpa = $&nw_xwpa"
let p_xwna = @m.xpump.xwna.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.wa)-v(xpump.pa))
meas tran w_xwna avg p_xwna from=$&tavg to=$&tstop
let nw_xwna = w_xwna*1e9
echo "nw_xwna = $&nw_xwna"
let p_xwpb = @m.xpump.xwpb.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.wb)-v(xpump.tb1))
meas tran w_xwpb avg p_xwpb from=$&tavg to=$&tstop
let nw_xwpb = w_xwpb*1e9
echo "nw_xwpb = $&nw_xwpb"
let p_xwnb = @m.xpump.xwnb.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.wb)-v(xpump.pb))
meas tran w_xwnb avg p_xwnb from=$&tavg to=$&tstop
let nw_xwnb = w_xwnb*1e9
echo "nw_xwnb = $&nw_xwnb"
let p_xwsa = @m.xpump.xwsa.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.wa)-v(xpump.ta1))
meas tran w_xwsa avg p_xwsa from=$&tavg to=$&tstop
let nw_xwsa = w_xwsa*1e9
echo "nw_xwsa = $&nw_xwsa"
let p_xwsb = @m.xpump.xwsb.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.wb)-v(xpump.tb1))
meas tran w_xwsb avg p_xwsb from=$&tavg to=$&tstop
let nw_xwsb = w_xwsb*1e9
echo "nw_xwsb = $&nw_xwsb"
let p_xnpa = @m.xpump.xnpa.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.na)-v(xpump.tb2))
meas tran w_xnpa avg p_xnpa from=$&tavg to=$&tstop
let nw_xnpa = w_xnpa*1e9
echo "nw_xnpa = $&nw_xnpa"
let p_xnna = @m.xpump.xnna.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.na)-v(xpump.pa))
meas tran w_xnna avg p_xnna from=$&tavg to=$&tstop
let nw_xnna = w_xnna*1e9
echo "nw_xnna = $&nw_xnna"
let p_xnpb = @m.xpump.xnpb.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.nb)-v(xpump.ta2))
meas tran w_xnpb avg p_xnpb from=$&tavg to=$&tstop
let nw_xnpb = w_xnpb*1e9
echo "nw_xnpb = $&nw_xnpb"
let p_xnnb = @m.xpump.xnnb.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.nb)-v(xpump.pb))
meas tran w_xnnb avg p_xnnb from=$&tavg to=$&tstop
let nw_xnnb = w_xnnb*1e9
echo "nw_xnnb = $&nw_xnnb"
let p_xdp1b_up = @m.xpump.xdp1b_up.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.dp1b)-v(v2))
meas tran w_xdp1b_up avg p_xdp1b_up from=$&tavg to=$&tstop
let nw_xdp1b_up = w_xdp1b_up*1e9
echo "nw_xdp1b_up = $&nw_xdp1b_up"
let p_xdp1b_down = @m.xpump.xdp1b_down.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.dp1b)-v(vpd))
meas tran w_xdp1b_down avg p_xdp1b_down from=$&tavg to=$&tstop
let nw_xdp1b_down = w_xdp1b_down*1e9
echo "nw_xdp1b_down = $&nw_xdp1b_down"
let p_xdp2b_up = @m.xpump.xdp2b_up.msky130_fd_pr__pfet_01v8_lvt[id]*(v(xpump.dp2b)-v(v2))
meas tran w_xdp2b_up avg p_xdp2b_up from=$&tavg to=$&tstop
let nw_xdp2b_up = w_xdp2b_up*1e9
echo "nw_xdp2b_up = $&nw_xdp2b_up"
let p_xdp2b_down = @m.xpump.xdp2b_down.msky130_fd_pr__nfet_05v0_nvt[id]*(v(xpump.dp2b)-v(vpd))
meas tran w_xdp2b_down avg p_xdp2b_down from=$&tavg to=$&tstop
let nw_xdp2b_down = w_xdp2b_down*1e9
echo "nw_xdp2b_down = $&nw_xdp2b_down"
let p_xkg1 = @m.xpump.xkg1.msky130_fd_pr__nfet_05v0_nvt[id]*(0-v(xpump.g1))
meas tran w_xkg1 avg p_xkg1 from=$&tavg to=$&tstop
let nw_xkg1 = w_xkg1*1e9
echo "nw_xkg1 = $&nw_xkg1"
let p_xkg2 = @m.xpump.xkg2.msky130_fd_pr__nfet_05v0_nvt[id]*(0-v(xpump.g2))
meas tran w_xkg2 avg p_xkg2 from=$&tavg to=$&tstop
let nw_xkg2 = w_xkg2*1e9
echo "nw_xkg2 = $&nw_xkg2"
.endc
.end

pump_core steady state at 2 uA

.param vin={vdd} freq=200k period={1/freq} edge=15n gap=70n nest=250n
.param width={period/2-gap-edge} qwidth={width-2*nest}
.param vaux_level={2.7*vin} lift={2.55*vin} vout_start={3*vin-0.12}

.include benches/blocks/pump_core_phases.inc
Iload vout 0 2u

* start near the operating point, at the end of p2
.ic v(vpd)={-vin} v(v2)={2*vin} v(vaux)={vaux_level} v(vout)={vout_start}
+ v(xdut.ba1)=0 v(xdut.ta1)={vin-0.03} v(xdut.ba2)={-vin} v(xdut.ta2)={vin-0.04}
+ v(xdut.ba3)=0 v(xdut.ta3)={vout_start+0.02}
+ v(xdut.bb1)={-vin} v(xdut.tb1)=0 v(xdut.bb2)=0 v(xdut.tb2)={2*vin-0.06}
+ v(xdut.bb3)={-vin} v(xdut.tb3)={2*vin-0.07}
+ v(xdut.g1_a)={vin} v(xdut.g2_a)={vin} v(xdut.g3_a)={vout_start}
+ v(xdut.g2_b)={2*vin} v(xdut.g3_b)={2*vin}
+ v(xdut.cg1_a)={vin} v(xdut.cg2_a)={vin} v(xdut.cg3_a)={vout_start}
+ v(xdut.cg2_b)={2*vin} v(xdut.cg3_b)={2*vin}

.control
save v(vout) v(vpdsrc) i(Vin) v(v2) v(vaux) i(Vdrv) v(vpd) v(gref) v(c1) v(c2)
save i(Vdp1) i(Vdp2) i(Vc1) i(Vc1b) i(Vc2) i(Vc2b)
save v(xdut.ba1) v(xdut.ba2) v(xdut.ba3) v(xdut.bb1) v(xdut.bb2) v(xdut.bb3)
save v(xdut.ta1) v(xdut.ta2) v(xdut.ta3) v(xdut.tb1) v(xdut.tb2) v(xdut.tb3) v(xdut.k1) v(xdut.k2)
save v(xdut.g1_a) v(xdut.g2_a) v(xdut.g3_a) v(xdut.g1_b) v(xdut.g2_b) v(xdut.g3_b)
save v(xdut.cg1_a) v(xdut.cg2_a) v(xdut.cg3_a) v(xdut.cg1_b) v(xdut.cg2_b) v(xdut.cg3_b)
save @m.xdut.xs0_a.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xs0_a.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xs0_a.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcs0_a.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xcs0_a.msky130_fd_pr__nfet_01v8_lvt[vbs] @m.xdut.xcs0_a.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xdut.xs2_a.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xs2_a.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xs2_a.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcs2_a.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xcs2_a.msky130_fd_pr__nfet_01v8_lvt[vbs] @m.xdut.xcs2_a.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xdut.xs1_b.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xs1_b.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xs1_b.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcs1_b.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xcs1_b.msky130_fd_pr__nfet_01v8_lvt[vbs] @m.xdut.xcs1_b.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xdut.xs3_b.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xs3_b.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xs3_b.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcs3_b.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xcs3_b.msky130_fd_pr__nfet_01v8_lvt[vbs] @m.xdut.xcs3_b.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xdut.xs0_b.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xs0_b.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xs0_b.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcs0_b.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xcs0_b.msky130_fd_pr__nfet_01v8_lvt[vbs] @m.xdut.xcs0_b.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xdut.xs1_a.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xs1_a.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xs1_a.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcs1_a.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xcs1_a.msky130_fd_pr__nfet_01v8_lvt[vbs] @m.xdut.xcs1_a.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xdut.xs3_a.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xs3_a.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xs3_a.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcs3_a.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xcs3_a.msky130_fd_pr__nfet_01v8_lvt[vbs] @m.xdut.xcs3_a.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xdut.xs2_b.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xs2_b.msky130_fd_pr__nfet_01v8[vbs] @m.xdut.xs2_b.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcs2_b.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xcs2_b.msky130_fd_pr__nfet_01v8_lvt[vbs] @m.xdut.xcs2_b.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 2n 300u uic

* power over the last 50 cycles
* Phase sources hang from v2 and vaux, so only the charge they draw is counted, as a real driver would.
let p_vpd_w = -v(vpdsrc)*i(Vin)
let p_v2_w = v(v2)*(i(Vdp1)*pos(i(Vdp1)) + i(Vdp2)*pos(i(Vdp2)))
let p_vaux_w = v(vaux)*(i(Vc1)*pos(i(Vc1)) + i(Vc1b)*pos(i(Vc1b)) + i(Vc2)*pos(i(Vc2)) + i(Vc2b)*pos(i(Vc2b)))
let p_vdrv_w = v(vout)*i(Vdrv)
meas tran vout_v avg v(vout) from=50u to=300u
meas tran p_vpd avg p_vpd_w from=50u to=300u
meas tran p_v2 avg p_v2_w from=50u to=300u
meas tran p_vaux avg p_vaux_w from=50u to=300u
meas tran p_vdrv avg p_vdrv_w from=50u to=300u
meas tran vout_first avg v(vout) from=50u to=60u
meas tran vout_last avg v(vout) from=290u to=300u
let drift_mv = 1000*(vout_last - vout_first)
let p_in_uw = 1e6*(p_vpd + p_v2 + p_vaux)
let p_vdrv_uw = 1e6*p_vdrv
let efficiency_pct = 100*vout_v*2e-6/(p_vpd + p_v2 + p_vaux)
* LC2 is paid from vout and so already inside p_vpd; this one counts it a second time
let efficiency_vdrv_twice_pct = 100*vout_v*2e-6/(p_vpd + p_v2 + p_vaux + p_vdrv)
print p_in_uw p_vdrv_uw efficiency_pct efficiency_vdrv_twice_pct drift_mv

* dead time, last cycle: q1 switches open before the p2 edge at 297.5 us, q2 switches before 295 us
let vpdref = v(vpd)
let rise_a1 = v(xdut.ba1) - vpdref
let rise_a3 = v(xdut.ba3) - vpdref
let rise_b2 = v(xdut.bb2) - vpdref
let rise_a2 = v(xdut.ba2) - vpdref
let rise_b1 = v(xdut.bb1) - vpdref
let rise_b3 = v(xdut.bb3) - vpdref
meas tran move_q1_a1 when rise_a1=0.02 rise=1 td=296u
meas tran move_q1_a2 when v(xdut.ba2)=-0.02 fall=1 td=296u
meas tran move_q1_a3 when rise_a3=0.02 rise=1 td=296u
meas tran move_q1_b1 when v(xdut.bb1)=-0.02 fall=1 td=296u
meas tran move_q1_b2 when rise_b2=0.02 rise=1 td=296u
meas tran move_q1_b3 when v(xdut.bb3)=-0.02 fall=1 td=296u
meas tran move_q2_a1 when v(xdut.ba1)=-0.02 fall=1 td=293.5u
meas tran move_q2_a2 when rise_a2=0.02 rise=1 td=293.5u
meas tran move_q2_b1 when rise_b1=0.02 rise=1 td=293.5u
meas tran move_q2_b3 when rise_b3=0.02 rise=1 td=293.5u
let move_q1 = move_q1_a1
foreach edge move_q1_a2 move_q1_a3 move_q1_b1 move_q1_b2 move_q1_b3
  if $edge < move_q1
    let move_q1 = $edge
  end
end
let move_q2 = move_q2_a1
foreach edge move_q2_a2 move_q2_b1 move_q2_b3
  if $edge < move_q2
    let move_q2 = $edge
  end
end

set gates1 = ( xdut.k1 xdut.g2_a xdut.g1_b xdut.g3_b c1 xdut.cg2_a xdut.cg1_b xdut.cg3_b )
set bodies1 = ( gref xdut.ta2 xdut.tb1 xdut.tb3 gref xdut.ta2 xdut.tb1 xdut.tb3 )
set gates2 = ( xdut.k2 xdut.g1_a xdut.g3_a xdut.g2_b c2 xdut.cg1_a xdut.cg3_a xdut.cg2_b )
set bodies2 = ( gref xdut.ta1 xdut.ta3 xdut.tb2 gref xdut.ta1 xdut.ta3 xdut.tb2 )
let deadtime_ns = 1e9
let glitch_mv = -1e9
let gate_on_min = 1e9
let never_on = 0
let n = 1
repeat 8
  set gate = $gates1[$&n]
  set body = $bodies1[$&n]
  let vgb = v($gate) - v($body)
  meas tran glitch_q1 max vgb from=297.3u to=299.9u
  meas tran on_q1 max vgb from=296u to=297u
  if on_q1 > 0.35
    meas tran off_q1 when vgb=0.3 fall=1 td=296.5u
    if 1e9*(move_q1 - off_q1) < deadtime_ns
      let deadtime_ns = 1e9*(move_q1 - off_q1)
    end
  else
    let never_on = never_on + 1
  end
  if 1000*glitch_q1 > glitch_mv
    let glitch_mv = 1000*glitch_q1
  end
  if on_q1 < gate_on_min
    let gate_on_min = on_q1
  end
  set gate = $gates2[$&n]
  set body = $bodies2[$&n]
  let vgb = v($gate) - v($body)
  meas tran glitch_q2 max vgb from=294.8u to=297.4u
  meas tran on_q2 max vgb from=293.5u to=294.5u
  if on_q2 > 0.35
    meas tran off_q2 when vgb=0.3 fall=1 td=294u
    if 1e9*(move_q2 - off_q2) < deadtime_ns
      let deadtime_ns = 1e9*(move_q2 - off_q2)
    end
  else
    let never_on = never_on + 1
  end
  if 1000*glitch_q2 > glitch_mv
    let glitch_mv = 1000*glitch_q2
  end
  if on_q2 < gate_on_min
    let gate_on_min = on_q2
  end
  let n = n + 1
end
print deadtime_ns glitch_mv gate_on_min never_on

* switch table, late in each on phase (vbs is -Vsb)
meas tran vgs_s0_a find @m.xdut.xs0_a.msky130_fd_pr__nfet_01v8[vgs] at=297u
meas tran vbs_s0_a find @m.xdut.xs0_a.msky130_fd_pr__nfet_01v8[vbs] at=297u
meas tran vth_s0_a find @m.xdut.xs0_a.msky130_fd_pr__nfet_01v8[vth] at=297u
meas tran vgs_cs0_a find @m.xdut.xcs0_a.msky130_fd_pr__nfet_01v8_lvt[vgs] at=297u
meas tran vbs_cs0_a find @m.xdut.xcs0_a.msky130_fd_pr__nfet_01v8_lvt[vbs] at=297u
meas tran vth_cs0_a find @m.xdut.xcs0_a.msky130_fd_pr__nfet_01v8_lvt[vth] at=297u
meas tran vgs_s2_a find @m.xdut.xs2_a.msky130_fd_pr__nfet_01v8[vgs] at=297u
meas tran vbs_s2_a find @m.xdut.xs2_a.msky130_fd_pr__nfet_01v8[vbs] at=297u
meas tran vth_s2_a find @m.xdut.xs2_a.msky130_fd_pr__nfet_01v8[vth] at=297u
meas tran vgs_cs2_a find @m.xdut.xcs2_a.msky130_fd_pr__nfet_01v8_lvt[vgs] at=297u
meas tran vbs_cs2_a find @m.xdut.xcs2_a.msky130_fd_pr__nfet_01v8_lvt[vbs] at=297u
meas tran vth_cs2_a find @m.xdut.xcs2_a.msky130_fd_pr__nfet_01v8_lvt[vth] at=297u
meas tran vgs_s1_b find @m.xdut.xs1_b.msky130_fd_pr__nfet_01v8[vgs] at=297u
meas tran vbs_s1_b find @m.xdut.xs1_b.msky130_fd_pr__nfet_01v8[vbs] at=297u
meas tran vth_s1_b find @m.xdut.xs1_b.msky130_fd_pr__nfet_01v8[vth] at=297u
meas tran vgs_cs1_b find @m.xdut.xcs1_b.msky130_fd_pr__nfet_01v8_lvt[vgs] at=297u
meas tran vbs_cs1_b find @m.xdut.xcs1_b.msky130_fd_pr__nfet_01v8_lvt[vbs] at=297u
meas tran vth_cs1_b find @m.xdut.xcs1_b.msky130_fd_pr__nfet_01v8_lvt[vth] at=297u
meas tran vgs_s3_b find @m.xdut.xs3_b.msky130_fd_pr__nfet_01v8[vgs] at=297u
meas tran vbs_s3_b find @m.xdut.xs3_b.msky130_fd_pr__nfet_01v8[vbs] at=297u
meas tran vth_s3_b find @m.xdut.xs3_b.msky130_fd_pr__nfet_01v8[vth] at=297u
meas tran vgs_cs3_b find @m.xdut.xcs3_b.msky130_fd_pr__nfet_01v8_lvt[vgs] at=297u
meas tran vbs_cs3_b find @m.xdut.xcs3_b.msky130_fd_pr__nfet_01v8_lvt[vbs] at=297u
meas tran vth_cs3_b find @m.xdut.xcs3_b.msky130_fd_pr__nfet_01v8_lvt[vth] at=297u
meas tran vgs_s0_b find @m.xdut.xs0_b.msky130_fd_pr__nfet_01v8[vgs] at=294.5u
meas tran vbs_s0_b find @m.xdut.xs0_b.msky130_fd_pr__nfet_01v8[vbs] at=294.5u
meas tran vth_s0_b find @m.xdut.xs0_b.msky130_fd_pr__nfet_01v8[vth] at=294.5u
meas tran vgs_cs0_b find @m.xdut.xcs0_b.msky130_fd_pr__nfet_01v8_lvt[vgs] at=294.5u
meas tran vbs_cs0_b find @m.xdut.xcs0_b.msky130_fd_pr__nfet_01v8_lvt[vbs] at=294.5u
meas tran vth_cs0_b find @m.xdut.xcs0_b.msky130_fd_pr__nfet_01v8_lvt[vth] at=294.5u
meas tran vgs_s1_a find @m.xdut.xs1_a.msky130_fd_pr__nfet_01v8[vgs] at=294.5u
meas tran vbs_s1_a find @m.xdut.xs1_a.msky130_fd_pr__nfet_01v8[vbs] at=294.5u
meas tran vth_s1_a find @m.xdut.xs1_a.msky130_fd_pr__nfet_01v8[vth] at=294.5u
meas tran vgs_cs1_a find @m.xdut.xcs1_a.msky130_fd_pr__nfet_01v8_lvt[vgs] at=294.5u
meas tran vbs_cs1_a find @m.xdut.xcs1_a.msky130_fd_pr__nfet_01v8_lvt[vbs] at=294.5u
meas tran vth_cs1_a find @m.xdut.xcs1_a.msky130_fd_pr__nfet_01v8_lvt[vth] at=294.5u
meas tran vgs_s3_a find @m.xdut.xs3_a.msky130_fd_pr__nfet_01v8[vgs] at=294.5u
meas tran vbs_s3_a find @m.xdut.xs3_a.msky130_fd_pr__nfet_01v8[vbs] at=294.5u
meas tran vth_s3_a find @m.xdut.xs3_a.msky130_fd_pr__nfet_01v8[vth] at=294.5u
meas tran vgs_cs3_a find @m.xdut.xcs3_a.msky130_fd_pr__nfet_01v8_lvt[vgs] at=294.5u
meas tran vbs_cs3_a find @m.xdut.xcs3_a.msky130_fd_pr__nfet_01v8_lvt[vbs] at=294.5u
meas tran vth_cs3_a find @m.xdut.xcs3_a.msky130_fd_pr__nfet_01v8_lvt[vth] at=294.5u
meas tran vgs_s2_b find @m.xdut.xs2_b.msky130_fd_pr__nfet_01v8[vgs] at=294.5u
meas tran vbs_s2_b find @m.xdut.xs2_b.msky130_fd_pr__nfet_01v8[vbs] at=294.5u
meas tran vth_s2_b find @m.xdut.xs2_b.msky130_fd_pr__nfet_01v8[vth] at=294.5u
meas tran vgs_cs2_b find @m.xdut.xcs2_b.msky130_fd_pr__nfet_01v8_lvt[vgs] at=294.5u
meas tran vbs_cs2_b find @m.xdut.xcs2_b.msky130_fd_pr__nfet_01v8_lvt[vbs] at=294.5u
meas tran vth_cs2_b find @m.xdut.xcs2_b.msky130_fd_pr__nfet_01v8_lvt[vth] at=294.5u
.endc
.end

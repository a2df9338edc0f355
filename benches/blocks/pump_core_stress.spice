pump_core device stress at no load

.param vin={vdd} freq=200k period={1/freq} edge=15n gap=70n nest=250n
.param width={period/2-gap-edge} qwidth={width-2*nest}
.param vaux_level={2.94*vin} lift={2.55*vin} vout_start={3*vin-0.04}

.include benches/blocks/pump_core_phases.inc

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

* every terminal pair of every device, from 10 us on
.control
save all
tran 2n 100u uic
set pairs = ( c1 gref c1 xdut.cg1_b c1 xdut.cg2_a c1 xdut.cg3_b )
set pairs = ( $pairs c1 xdut.ta1 c1b xdut.xcboot1_b.clamp c1b xdut.xcboot2_a.clamp c1b xdut.xcboot3_b.clamp )
set pairs = ( $pairs c2 gref c2 xdut.cg1_a c2 xdut.cg2_b c2 xdut.cg3_a )
set pairs = ( $pairs c2 xdut.tb1 c2b xdut.xcboot1_a.clamp c2b xdut.xcboot2_b.clamp c2b xdut.xcboot3_a.clamp )
set pairs = ( $pairs dp1 gref dp1 vpd dp1 xdut.ba1 dp1 xdut.ba2 )
set pairs = ( $pairs dp1 xdut.ba3 dp1 xdut.bb1 dp1 xdut.bb2 dp1 xdut.bb3 )
set pairs = ( $pairs dp2 gref dp2 vpd dp2 xdut.ba1 dp2 xdut.ba2 )
set pairs = ( $pairs dp2 xdut.ba3 dp2 xdut.bb1 dp2 xdut.bb2 dp2 xdut.bb3 )
set pairs = ( $pairs gref lq1 gref lq1b gref lq2 gref lq2b )
set pairs = ( $pairs gref vout gref xdut.ba1 gref xdut.ba2 gref xdut.ba3 )
set pairs = ( $pairs gref xdut.bb1 gref xdut.bb2 gref xdut.bb3 gref xdut.k1 )
set pairs = ( $pairs gref xdut.k1b gref xdut.k2 gref xdut.k2b gref xdut.ta1 )
set pairs = ( $pairs gref xdut.tb1 gref xdut.xlc2_1.key_mid gref xdut.xlc2_1.keyb_mid gref xdut.xlc2_1.lower )
set pairs = ( $pairs gref xdut.xlc2_1.upper gref xdut.xlc2_2.key_mid gref xdut.xlc2_2.keyb_mid gref xdut.xlc2_2.lower )
set pairs = ( $pairs gref xdut.xlc2_2.upper lq1 xdut.xlc2_1.lower lq1b xdut.xlc2_1.upper lq2 xdut.xlc2_2.lower )
set pairs = ( $pairs lq2b xdut.xlc2_2.upper vdrv xdut.k1 vdrv xdut.k1b vdrv xdut.k2 )
set pairs = ( $pairs vdrv xdut.k2b vdrv xdut.xlc2_1.key_mid vdrv xdut.xlc2_1.keyb_mid vdrv xdut.xlc2_1.lower )
set pairs = ( $pairs vdrv xdut.xlc2_1.upper vdrv xdut.xlc2_2.key_mid vdrv xdut.xlc2_2.keyb_mid vdrv xdut.xlc2_2.lower )
set pairs = ( $pairs vdrv xdut.xlc2_2.upper vout xdut.cg3_a vout xdut.cg3_b vout xdut.g3_a )
set pairs = ( $pairs vout xdut.g3_b vout xdut.ta3 vout xdut.tb3 vpd xdut.ba1 )
set pairs = ( $pairs vpd xdut.ba2 vpd xdut.ba3 vpd xdut.bb1 vpd xdut.bb2 )
set pairs = ( $pairs vpd xdut.bb3 xdut.ba1 xdut.ta1 xdut.ba2 xdut.ta2 xdut.ba3 xdut.ta3 )
set pairs = ( $pairs xdut.bb1 xdut.tb1 xdut.bb2 xdut.tb2 xdut.bb3 xdut.tb3 xdut.cg1_a xdut.ta1 )
set pairs = ( $pairs xdut.cg1_a xdut.ta2 xdut.cg1_a xdut.xcboot1_a.clamp xdut.cg1_b xdut.tb1 xdut.cg1_b xdut.tb2 )
set pairs = ( $pairs xdut.cg1_b xdut.xcboot1_b.clamp xdut.cg2_a xdut.ta2 xdut.cg2_a xdut.ta3 xdut.cg2_a xdut.xcboot2_a.clamp )
set pairs = ( $pairs xdut.cg2_b xdut.tb2 xdut.cg2_b xdut.tb3 xdut.cg2_b xdut.xcboot2_b.clamp xdut.cg3_a xdut.ta3 )
set pairs = ( $pairs xdut.cg3_a xdut.xcboot3_a.clamp xdut.cg3_b xdut.tb3 xdut.cg3_b xdut.xcboot3_b.clamp xdut.g1_a xdut.k2 )
set pairs = ( $pairs xdut.g1_a xdut.ta1 xdut.g1_a xdut.ta2 xdut.g1_a xdut.xboot1_a.clamp xdut.g1_b xdut.k1 )
set pairs = ( $pairs xdut.g1_b xdut.tb1 xdut.g1_b xdut.tb2 xdut.g1_b xdut.xboot1_b.clamp xdut.g2_a xdut.k1 )
set pairs = ( $pairs xdut.g2_a xdut.ta2 xdut.g2_a xdut.ta3 xdut.g2_a xdut.xboot2_a.clamp xdut.g2_b xdut.k2 )
set pairs = ( $pairs xdut.g2_b xdut.tb2 xdut.g2_b xdut.tb3 xdut.g2_b xdut.xboot2_b.clamp xdut.g3_a xdut.k2 )
set pairs = ( $pairs xdut.g3_a xdut.ta3 xdut.g3_a xdut.xboot3_a.clamp xdut.g3_b xdut.k1 xdut.g3_b xdut.tb3 )
set pairs = ( $pairs xdut.g3_b xdut.xboot3_b.clamp xdut.k1 xdut.ta1 xdut.k1 xdut.xlc2_1.key_mid xdut.k1b xdut.xboot1_b.clamp )
set pairs = ( $pairs xdut.k1b xdut.xboot2_a.clamp xdut.k1b xdut.xboot3_b.clamp xdut.k1b xdut.xlc2_1.keyb_mid xdut.k2 xdut.tb1 )
set pairs = ( $pairs xdut.k2 xdut.xlc2_2.key_mid xdut.k2b xdut.xboot1_a.clamp xdut.k2b xdut.xboot2_b.clamp xdut.k2b xdut.xboot3_a.clamp )
set pairs = ( $pairs xdut.k2b xdut.xlc2_2.keyb_mid xdut.ta1 xdut.ta2 xdut.ta1 xdut.xboot1_a.clamp xdut.ta1 xdut.xcboot1_a.clamp )
set pairs = ( $pairs xdut.ta2 xdut.ta3 xdut.ta2 xdut.xboot2_a.clamp xdut.ta2 xdut.xcboot2_a.clamp xdut.ta3 xdut.xboot3_a.clamp )
set pairs = ( $pairs xdut.ta3 xdut.xcboot3_a.clamp xdut.tb1 xdut.tb2 xdut.tb1 xdut.xboot1_b.clamp xdut.tb1 xdut.xcboot1_b.clamp )
set pairs = ( $pairs xdut.tb2 xdut.tb3 xdut.tb2 xdut.xboot2_b.clamp xdut.tb2 xdut.xcboot2_b.clamp xdut.tb3 xdut.xboot3_b.clamp )
set pairs = ( $pairs xdut.tb3 xdut.xcboot3_b.clamp xdut.xlc2_1.key_mid xdut.xlc2_1.upper xdut.xlc2_1.keyb_mid xdut.xlc2_1.lower xdut.xlc2_1.lower xdut.xlc2_1.upper )
set pairs = ( $pairs xdut.xlc2_2.key_mid xdut.xlc2_2.upper xdut.xlc2_2.keyb_mid xdut.xlc2_2.lower xdut.xlc2_2.lower xdut.xlc2_2.upper )
let max_v = 0
let n = 1
repeat 163
  set na = $pairs[$&n]
  let n = n + 1
  set nb = $pairs[$&n]
  let n = n + 1
  let across = abs(v($na) - v($nb))
  meas tran pair_v max across from=10u to=100u
  if pair_v > max_v
    let max_v = pair_v
    echo worst so far $na $nb $&pair_v
  end
end
meas tran vout_v avg v(vout) from=90u to=100u
meas tran vaux_v avg v(vaux) from=90u to=100u
print max_v
.endc
.end

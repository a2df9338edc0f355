# pump_core layout, placed from the kit's device procedures; writes build/layout/pump_core.gds

# geometry helpers, in um; branch B is drawn through the mirror about the centre line
set mirror 0
set axis 659.94

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc mx {x} {
    global mirror axis
    if {$mirror} { return [expr {2 * $axis - $x}] }
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [grid $a]um [grid $y1]um [grid $b]um [grid $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# bus taps, kept in drawn coordinates so that each bus spans only its taps
proc reach {net x} {
    global taps
    dict lappend taps $net [mx $x]
}

proc pad {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# via stacks between two metals (1 to 4), centred on x y
proc via {x y from to} {
    set cut(1) {via1 0.13 0.22}
    set cut(2) {via2 0.14 0.23}
    set cut(3) {via3 0.16 0.25}
    set metal(1) m1
    set metal(2) m2
    set metal(3) m3
    set metal(4) m4
    for {set level $from} {$level < $to} {incr level} {
        lassign $cut($level) layer half cover
        pad $metal($level) $x $y $cover
        pad $metal([expr {$level + 1}]) $x $y $cover
        pad $layer $x $y $half
    }
}

proc tag {name layer x y {port ""}} {
    set x [mx $x]
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name center $layer
    if {$port ne ""} {
        port make $port
        port use signal
    }
}

# places an instance so that its bounding box has its lower left at x y (before the mirror)
proc put {name x1 y1} {
    global mirror
    select cell $name
    if {$mirror} { sideways }
    lassign [box values] bx1 by1 bx2 by2
    set width [expr {($bx2 - $bx1) / 200.0}]
    set left [expr {$mirror ? [mx [expr {$x1 + $width}]] : $x1}]
    move to [grid $left]um [grid $y1]um
    select clear
}

# Transistors have one finger and a guard ring whose left side is on metal1. The
# returned dict holds the centre x of both strips, their span in y and the gate pad
# span; the source is the left strip and is tied to the ring.
proc fet {kind name x y w l {gate top}} {
    set p [string match pfet* $kind]
    set shift [expr {$p ? 0.18 : 0.155}]
    set near [expr {$p ? 0.025 : 0.005}]
    set far [expr {$p ? 0.255 : 0.235}]
    set ring [expr {$p ? 0.74 : 0.715}]
    set options [expr {$gate eq "top" ? {botc 0} : {topc 0}}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 viagl 100 {*}$options
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set half [expr {($by2 - $by1) / 400.0}]
    put $name [expr {$x - ($bx2 - $bx1) / 400.0}] [expr {$y - $half}]

    set sign [expr {$gate eq "top" ? 1 : -1}]
    set d [dict create x $x y $y l $l w $w sign $sign]
    dict set d source [expr {$x - $l / 2.0 - 0.145}]
    dict set d drain [expr {$x + $l / 2.0 + 0.145}]
    dict set d ring [expr {$x - $l / 2.0 - 0.715}]
    dict set d low [expr {$y - $w / 2.0 - $sign * $shift}]
    dict set d high [expr {$y + $w / 2.0 - $sign * $shift}]
    dict set d pad [expr {$y + $sign * ($w / 2.0 + ($near + $far) / 2.0)}]
    dict set d edge [expr {$y + $sign * ($w / 2.0 + $ring)}]
    dict set d back [expr {$y - $sign * ($w / 2.0 + $ring)}]

    # source to ring, at the end away from the gate
    set end [expr {$sign > 0 ? [dict get $d low] : [dict get $d high]}]
    rect m1 [expr {$x - $l / 2.0 - 0.83}] $end [expr {$x - $l / 2.0 - 0.03}] [expr {$end + $sign * 0.25}]
    return $d
}

# gate pad straight on to a track at y
proc gate_to {d y} {
    set x [dict get $d x]
    vwire m1 $x [expr {[dict get $d pad] + [dict get $d sign] * 0.15}] $y 0.3
    via $x $y 1 2
}

# drain out past the gate side of the ring, then on to a track at y
proc drain_over {d y} {
    set l [dict get $d l]
    set sign [dict get $d sign]
    set x [expr {[dict get $d x] + $l / 2.0 + 0.475}]
    set end [expr {$sign > 0 ? [dict get $d high] : [dict get $d low]}]
    rect m1 [expr {[dict get $d x] + $l / 2.0 + 0.03}] $end [expr {$x + 0.125}] [expr {$end - $sign * 0.25}]
    vwire m1 $x [expr {$end - $sign * 0.125}] $y 0.25
    via $x $y 1 2
}

# drain out through the back of the ring on to a track at y
proc drain_back {d y} {
    set x [dict get $d drain]
    set sign [dict get $d sign]
    set end [expr {$sign > 0 ? [dict get $d low] : [dict get $d high]}]
    vwire m1 $x $end $y 0.23
    via $x $y 1 2
}

# ring (and source) on to a track at y, on either side
proc ring_to {d y} {
    set x [expr {[dict get $d x] - [dict get $d l] / 2.0 - 0.715}]
    set ends [list [dict get $d edge] [dict get $d back]]
    set from [expr {$y > [dict get $d y] ? [tcl::mathfunc::max {*}$ends] : [tcl::mathfunc::min {*}$ends]}]
    vwire m1 $x $from $y 0.23
    via $x $y 1 2
}

# MIM capacitor of one w x w unit with its plate terminals on metal4:
# top plate centre and the bottom plate's contact strip on the right
proc mim {name x1 y1 w} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    put $name $x1 $y1
    return [dict create top [expr {$x1 + 0.2 + $w / 2.0}] topy [expr {$y1 + $w + 0.005}] \
                bottom [expr {$x1 + $w + 1.6}] bottomy [expr {$y1 + 0.06}]]
}

# top plate up to a metal2 track, bottom plate down to another
proc mim_wire {c ytop ybottom} {
    vwire m4 [dict get $c top] [expr {[dict get $c topy] - 0.3}] $ytop 0.6
    via [dict get $c top] $ytop 2 4
    vwire m4 [dict get $c bottom] [expr {[dict get $c bottomy] + 0.3}] $ybottom 0.52
    via [dict get $c bottom] $ybottom 2 4
}

# isolated p-well: deep n-well with its n-well ring, tied by metal1 to a track at y
proc pocket {x1 y1 x2 y2 tie_x tie_y} {
    rect dnwell $x1 $y1 $x2 $y2
    set a [mx $x1]
    set b [mx $x2]
    box [grid [expr {min($a, $b)}]]um [grid $y1]um [grid [expr {max($a, $b)}]]um [grid $y2]um
    sky130::deep_nwell_draw
    rect pwell [expr {$x1 + 1.03}] [expr {$y1 + 1.03}] [expr {$x2 - 1.03}] [expr {$y2 - 1.03}]
    set edge [expr {$tie_y > $y2 ? $y2 + 0.03 : $y1 - 0.03}]
    rect mcon [expr {$tie_x - 0.085}] [expr {$edge - 0.085}] [expr {$tie_x + 0.085}] [expr {$edge + 0.085}]
    vwire m1 $tie_x $edge $tie_y 0.3
    via $tie_x $tie_y 1 2
}

# floorplan
set pitch_x 33.06
set pitch_y 31.6
set rows 14
set columns 6
set block_width [expr {$columns * $pitch_x - 1.2}]
set block_height [expr {$rows * $pitch_y - 1.2}]
set block_x {0 209.16 418.32}
set store_x 627.48
set right_end [expr {2 * $axis + 8}]

# metal4 buses along the capacitor tops and bottoms
set top_bus {443.0 446.0}
set bottom_bus {-4.0 -1.8}

# transfer row
set ring_top 456.0
set track_u 446.9
set track_t 447.7
set track_gate {g 458.6 cl 459.4 cg 460.2 ccl 461.0}
set cap_base 463.0
# Key buses span both branches, so they are thin and 2.5 um apart, and no key runs
# beside its own complement. Closer buses overload the LC2 buffers at slow_cold.
set key_y {k1 470.0 k2 472.5 c1 475.0 c2 477.5 k1b 480.0 k2b 482.5 c1b 485.0 c2b 487.5}
set vout_y 490.0
set gnd_y 491.6
set taps {}

# driver row
set up_top -6.0
set dp_y {dp1 -18.8 dp2 -20.8}
set gnd_low -22.5
set vpd_well {-37.5 -27.0}
set vpd_y -39.0
set up_gate {g -17.0 cl -17.8}
# transfer-phase buses over the vpd well, none beside its own complement
set dq_y {dq1 -24.5 dq2 -27.0 dq1b -29.5 dq2b -32.0}

# flying capacitor: 83 units, five full columns and one short column
proc flying {name x0} {
    global pitch_x pitch_y rows columns top_bus bottom_bus block_width
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_short w 30 l 30 nx 1 ny [expr {$rows - 1}] ccov 10
    put ${name}_short $x0 -0.6
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_full w 30 l 30 nx [expr {$columns - 1}] ny $rows ccov 10
    put ${name}_full [expr {$x0 + $pitch_x}] -0.6
    plates $x0 $columns
}

# top plates to the upper bus, bottom plates to the lower bus
proc plates {x0 columns} {
    global pitch_x pitch_y rows top_bus bottom_bus
    set width [expr {$columns * $pitch_x - 1.2}]
    rect m4 $x0 [lindex $top_bus 0] [expr {$x0 + $width}] [lindex $top_bus 1]
    rect m4 $x0 [lindex $bottom_bus 0] [expr {$x0 + $width}] [lindex $bottom_bus 1]
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$x0 + $column * $pitch_x}]
        rect m4 [expr {$left + 14.94}] [expr {$rows * $pitch_y - 32.8 - 0.6}] [expr {$left + 15.46}] [lindex $top_bus 0]
        rect m4 [expr {$left + 31.34}] [lindex $bottom_bus 1] [expr {$left + 31.86}] -0.6
    }
}

# One transfer stage: switch, cold-start switch and both gate cells in one isolated
# p-well on the lower node. keys: switch key, its complement, cold-start key, complement.
proc stage {x0 lower upper_x keys gate cold_gate {ground_keys {}}} {
    global block_width ring_top track_u track_t track_gate cap_base key_y vout_y gnd_y
    set xs [expr {$x0 + $block_width - 45.0}]
    lassign $keys key keyb cold cold_b
    set y(g) [dict get $track_gate g]
    set y(cl) [dict get $track_gate cl]
    set y(cg) [dict get $track_gate cg]
    set y(ccl) [dict get $track_gate ccl]

    # devices, ring tops aligned
    set list {}
    foreach {kind name x w} {
        nfet_01v8 s 2.0 4
        nfet_01v8_lvt cs 4.6 1.5
        nfet_01v8 mc 7.2 0.42
        nfet_01v8 mr 9.8 0.42
        nfet_01v8_lvt cmc 12.4 1
        nfet_01v8 cmr 15.0 0.42
    } {
        set dev($name) [fet $kind ${name}_$lower [expr {$xs + $x}] [expr {$ring_top - $w / 2.0 - 0.715}] $w 0.15]
    }
    pocket [expr {$xs - 0.6}] 448.8 [expr {$xs + 17.6}] 457.75 [expr {$xs + 0.5}] $vout_y

    # body and sources
    foreach name {s cs mc mr cmc cmr} { ring_to $dev($name) $track_t }
    set left [expr {$xs - 3.0}]

    # first stage: switches from the lower node to gnd, on the substrate, keyed directly
    if {$ground_keys ne ""} {
        lassign $ground_keys key0 cold0
        set s0 [fet nfet_01v8 s0_$lower [expr {$xs - 12.0}] [expr {$ring_top - 2.715}] 4 0.15]
        set cs0 [fet nfet_01v8_lvt cs0_$lower [expr {$xs - 9.4}] [expr {$ring_top - 1.465}] 1.5 0.15]
        foreach d [list $s0 $cs0] {
            ring_to $d $gnd_y
            drain_back $d $track_t
        }
        gate_to $s0 [dict get $key_y $key0]
        gate_to $cs0 [dict get $key_y $cold0]
        reach $key0 [dict get $s0 x]
        reach $cold0 [dict get $cs0 x]
        set left [dict get $s0 drain]
    }
    hwire m2 $track_t $left [expr {$xs + 15.0}] 0.4
    vwire m3 [expr {$xs - 3.0}] $track_t 444.5 0.4
    via [expr {$xs - 3.0}] $track_t 2 3
    via [expr {$xs - 3.0}] 444.5 3 4

    # switch drains to the next node
    drain_back $dev(s) $track_u
    drain_back $dev(cs) $track_u
    hwire m2 $track_u [dict get $dev(s) drain] [expr {$upper_x}] 0.4
    vwire m3 $upper_x $track_u 444.5 0.4
    via $upper_x $track_u 2 3
    via $upper_x 444.5 3 4

    # gates and clamps
    gate_to $dev(s) $y(g)
    gate_to $dev(cs) $y(cg)
    gate_to $dev(mc) $y(cl)
    drain_over $dev(mc) $y(g)
    gate_to $dev(mr) $y(g)
    drain_over $dev(mr) $y(cl)
    gate_to $dev(cmc) $y(ccl)
    drain_over $dev(cmc) $y(cg)
    gate_to $dev(cmr) $y(cg)
    drain_over $dev(cmr) $y(ccl)

    # coupling capacitors
    set c(g) [mim cg_$lower $xs $cap_base 4.4]
    set c(cl) [mim cy_$lower [expr {$xs + 9.0}] $cap_base 2.0]
    set c(cg) [mim ccg_$lower [expr {$xs + 15.6}] $cap_base 6.0]
    set c(ccl) [mim ccy_$lower [expr {$xs + 26.2}] $cap_base 2.8]
    mim_wire $c(g) [dict get $key_y $key] $y(g)
    mim_wire $c(cl) [dict get $key_y $keyb] $y(cl)
    mim_wire $c(cg) [dict get $key_y $cold] $y(cg)
    mim_wire $c(ccl) [dict get $key_y $cold_b] $y(ccl)
    foreach {net bus} [list g $key cl $keyb cg $cold ccl $cold_b] { reach $bus [dict get $c($net) top] }

    # gate tracks
    foreach net {g cl cg ccl} {
        hwire m2 $y($net) [expr {$xs + 1.8}] [expr {max([dict get $c($net) bottom], $xs + 15.7)}] 0.3
    }
    tag $lower m2 [expr {$xs - 3.0}] $track_t
    tag $gate m2 [dict get $c(g) bottom] $y(g)
    tag $cold_gate m2 [dict get $c(cg) bottom] $y(cg)
    return $xs
}

load pump_core -quiet

# Bottom-plate driver pair: pull-up to gnd in its own well on the plate, pull-down
# to vpd in the shared vpd well. A second pull-up beside it has its gate cell in the
# same well, keyed by the transfer phase nested in the pull-up's phase.
proc driver {x0 plate up_phase down_phase} {
    global block_width bottom_bus dp_y gnd_low vpd_well vpd_y up_top up_gate dq_y
    set xc [expr {$x0 + $block_width / 2.0}]
    set bus [expr {([lindex $bottom_bus 0] + [lindex $bottom_bus 1]) / 2.0}]

    # pull-up, gate below
    set up [fet nfet_01v8_lvt up_$plate [expr {$xc - 6.0}] [expr {$up_top - 1.755 - 3.215}] 5 0.15 bottom]
    pocket [expr {$xc - 16.4}] -16.2 [expr {$xc + 2.0}] $up_top [expr {$xc - 15.4}] $gnd_low
    ring_to $up $bus
    via [expr {[dict get $up x] - 0.79}] $bus 2 4
    drain_over $up $gnd_low
    gate_to $up [dict get $dp_y $up_phase]
    reach $up_phase [dict get $up x]

    # bootstrapped pull-up, clamp and restore, gate sides aligned with the pull-up
    set key dq[string index $up_phase end]
    set y(g) [dict get $up_gate g]
    set y(cl) [dict get $up_gate cl]
    foreach {kind name x w} {
        nfet_01v8_lvt upb -8.6 5
        nfet_01v8 mc -11.2 0.42
        nfet_01v8 mr -13.8 0.42
    } {
        set dev($name) [fet $kind ${name}_$plate [expr {$xc + $x}] [expr {[dict get $up edge] + $w / 2.0 + 0.715}] $w 0.15 bottom]
        ring_to $dev($name) $bus
        via [dict get $dev($name) ring] $bus 2 4
    }
    gate_to $dev(upb) $y(g)
    drain_over $dev(upb) $gnd_low
    gate_to $dev(mc) $y(cl)
    drain_over $dev(mc) $y(g)
    gate_to $dev(mr) $y(g)
    drain_over $dev(mr) $y(cl)

    # coupling capacitors left of the well, keys down to their buses
    set c(g) [mim cgu_$plate [expr {$xc - 26.4}] -13.0 4.4]
    set c(cl) [mim cyu_$plate [expr {$xc - 33.0}] -13.0 2.0]
    mim_wire $c(g) [dict get $dq_y $key] $y(g)
    mim_wire $c(cl) [dict get $dq_y ${key}b] $y(cl)
    reach $key [dict get $c(g) top]
    reach ${key}b [dict get $c(cl) top]
    hwire m2 $y(g) [dict get $c(g) bottom] [dict get $dev(upb) x] 0.3
    hwire m2 $y(cl) [dict get $c(cl) bottom] [dict get $dev(mc) x] 0.3

    # pull-down, gate above
    set top [lindex $vpd_well 1]
    set dn [fet nfet_01v8 dn_$plate [expr {$xc + 6.0}] [expr {$top - 1.755 - 3.215}] 5 0.15]
    gate_to $dn [dict get $dp_y $down_phase]
    reach $down_phase [dict get $dn x]
    drain_over $dn $bus
    via [expr {[dict get $dn x] + 0.55}] $bus 2 4
    ring_to $dn $vpd_y
    tag $plate m4 [expr {$xc - 20.0}] $bus
}

# LC2 latch with its key buffers, from a lifted phase pair to one key pair
proc shifter {x0 input inputb key keyb port} {
    global key_y gnd_y
    set n_top [expr {$gnd_y + 5.4}]
    set p_bottom [expr {$n_top + 9.0}]
    set vdrv_y [expr {$n_top + 14.0}]
    set tracks {}
    foreach net {lower upper keyb_mid key_mid key keyb input inputb} {
        dict set tracks $net [expr {$n_top + 1.5 + 0.8 * [dict size $tracks]}]
    }

    # pull-downs, keepers and buffer NMOS: name w l gate drain
    set x $x0
    foreach {name w l gate drain} {
        pd_lower 2 0.15 input lower
        keep_lower 0.42 1 upper lower
        pd_upper 2 0.15 inputb upper
        keep_upper 0.42 1 lower upper
        bn1 0.42 0.15 lower keyb_mid
        bn2 0.42 0.15 keyb_mid keyb
        kn1 0.42 0.15 upper key_mid
        kn2 1 0.15 key_mid key
    } {
        set x [expr {$x + $l / 2.0 + 1.0}]
        set d [fet nfet_01v8 ${name}_$key $x [expr {$n_top - $w / 2.0 - 0.715}] $w $l]
        gate_to $d [dict get $tracks $gate]
        drain_over $d [dict get $tracks $drain]
        ring_to $d $gnd_y
        set x [expr {$x + $l / 2.0 + 1.0 + 0.6}]
    }

    # latch and buffer PMOS, L = 0.5 for leakage
    set p_left $x
    foreach {name w gate drain} {
        pl_lower 0.42 upper lower
        pl_upper 0.42 lower upper
        bp1 0.42 lower keyb_mid
        bp2 0.84 keyb_mid keyb
        kp1 0.84 upper key_mid
        kp2 2 key_mid key
    } {
        set x [expr {$x + 1.25}]
        set d [fet pfet_01v8 ${name}_$key $x [expr {$p_bottom + $w / 2.0 + 0.74}] $w 0.5 bottom]
        gate_to $d [dict get $tracks $gate]
        drain_over $d [dict get $tracks $drain]
        ring_to $d $vdrv_y
        set x [expr {$x + 1.25 + 0.6}]
    }
    rect nwell [expr {$p_left - 0.1}] [expr {$p_bottom - 0.2}] [expr {$x - 0.5}] [expr {$p_bottom + 3.7}]
    hwire m2 $vdrv_y [expr {$p_left + 0.5}] [expr {$x - 1.0}] 0.8

    # tracks, and the keys down to their buses
    set right [expr {$x + 2.0}]
    dict for {net y} $tracks { hwire m2 $y [expr {$x0 + 0.5}] $right 0.3 }
    foreach {net bus} [list key $key keyb $keyb] {
        set xk [expr {$right + ($net eq "key" ? 0 : 1.2)}]
        hwire m2 [dict get $tracks $net] $right $xk 0.3
        via $xk [dict get $tracks $net] 2 3
        vwire m3 $xk [dict get $tracks $net] [dict get $key_y $bus] 0.4
        via $xk [dict get $key_y $bus] 2 3
        reach $bus $xk
    }
    tag $input m2 [expr {$x0 + 0.6}] [dict get $tracks input] $port
    tag $inputb m2 [expr {$x0 + 0.6}] [dict get $tracks inputb] [expr {$port + 1}]
    return [list $p_left $vdrv_y]
}

# capacitor blocks
set branches {
    0 {a1 a2 a3} {dp1 dp2 dp1} {dp2 dp1 dp2} {k2 k1 k2} {c2 c1 c2} {k1 c1}
    1 {b1 b2 b3} {dp2 dp1 dp2} {dp1 dp2 dp1} {k1 k2 k1} {c1 c2 c1} {k2 c2}
}
foreach {side names down_phases up_phases switch_keys cold_keys ground_keys} $branches {
    set mirror $side
    foreach name $names x0 $block_x { flying fly_$name $x0 }
}
set mirror 0
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 store w 30 l 30 nx 2 ny $rows ccov 10
put store $store_x -0.6
plates $store_x 2

# transfer stages, drivers
foreach {side names down_phases up_phases switch_keys cold_keys ground_keys} $branches {
    set mirror $side
    set suffix [string index [lindex $names 0] 0]
    set next [list [lindex $block_x 1] [lindex $block_x 2] $store_x]
    for {set k 0} {$k < 3} {incr k} {
        set name [lindex $names $k]
        set key [lindex $switch_keys $k]
        set cold [lindex $cold_keys $k]
        set stage_number [expr {$k + 1}]
        stage [lindex $block_x $k] t$name [expr {[lindex $next $k] + 5.0}] \
            [list $key ${key}b $cold ${cold}b] g${stage_number}_$suffix cg${stage_number}_$suffix \
            [expr {$k == 0 ? $ground_keys : ""}]
        driver [lindex $block_x $k] b$name [lindex $up_phases $k] [lindex $down_phases $k]
    }
}
set mirror 0

# LC2 at the output end
set mirror 0
lassign [shifter [expr {$axis - 50.0}] lq1 lq1b k1 k1b 8] p_left vdrv_y
set mirror 1
shifter [expr {$axis - 50.0}] lq2 lq2b k2 k2b 10
set mirror 0
hwire m2 $vdrv_y [expr {$p_left + 0.5}] [expr {2 * $axis - $p_left - 0.5}] 0.8

# rails and buses across the core
set left_end -3.0
set right_end [expr {2 * $axis + 3.0}]
set buses [dict merge $key_y $dp_y $dq_y]
foreach net [dict keys $buses] {
    set y [dict get $buses $net]
    set xs [dict get $taps $net]
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] 0.2
}
hwire m2 $vout_y 0 [expr {2 * $axis}] 0.8
hwire m2 $gnd_y -6.0 [expr {2 * $axis + 6.0}] 0.8
hwire m2 $gnd_low -6.0 [expr {2 * $axis + 6.0}] 1.0
hwire m2 $vpd_y $left_end $right_end 2.0

# shared vpd well under the pull-downs, deep n-well on gnd
pocket -2.0 [lindex $vpd_well 0] [expr {2 * $axis + 2.0}] [lindex $vpd_well 1] 1.0 $gnd_low

# storage: top plate to vout, bottom plate to gnd
set x [expr {$axis - 15.0}]
via $x 444.5 3 4
vwire m3 $x 444.5 $vout_y 0.6
via $x $vout_y 2 3
via $axis -2.9 3 4
vwire m3 $axis -2.9 $gnd_low 0.6
via $axis $gnd_low 2 3

# gnd rails joined at both ends
foreach x [list -6.0 [expr {2 * $axis + 6.0}]] {
    via $x $gnd_y 2 3
    vwire m3 $x $gnd_low $gnd_y 0.8
    via $x $gnd_low 2 3
}

# ports in the schematic's order, and the inner nets that benches probe
tag vpd m2 0 $vpd_y 1
tag gnd m2 -6.0 $gnd_low 2
tag vout m2 [expr {$axis + 10.0}] $vout_y 3
tag vdrv m2 $axis $vdrv_y 4
set vaux_y [expr {$vdrv_y + 4.0}]
hwire m2 $vaux_y [expr {$axis - 2.0}] [expr {$axis + 2.0}] 0.4
tag vaux m2 $axis $vaux_y 5
tag dp1 m2 [expr {[tcl::mathfunc::min {*}[dict get $taps dp1]] - 0.3}] [dict get $dp_y dp1] 6
tag dp2 m2 [expr {[tcl::mathfunc::min {*}[dict get $taps dp2]] - 0.3}] [dict get $dp_y dp2] 7
set index 12
foreach net {c1 c1b c2 c2b} {
    tag $net m2 [expr {[tcl::mathfunc::min {*}[dict get $taps $net]] - 0.3}] [dict get $key_y $net] $index
    incr index
}
foreach net {dq1 dq1b dq2 dq2b} {
    tag $net m2 [expr {[tcl::mathfunc::min {*}[dict get $taps $net]] - 0.3}] [dict get $dq_y $net] $index
    incr index
}
foreach net {k1 k1b k2 k2b} { tag $net m2 [expr {[tcl::mathfunc::min {*}[dict get $taps $net]] - 0.3}] [dict get $key_y $net] }

select top cell
file mkdir build/layout
gds write build/layout/pump_core.gds
quit -noprompt

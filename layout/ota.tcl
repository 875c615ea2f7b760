# coordinates are in magic internal units of 0.005 um (magscale 1 2)

namespace eval ::ota_layout {
    variable flip 0
    variable axis 0
    variable terminals {}
    variable metal2 {}
    variable metal3 {}
    variable metal4 {}
    variable pins {}
    variable rails {}
    variable channel {}
    variable extend {}
    variable level_of {}
    variable route_floor 0
    variable route_ceiling 0

    # metal widths and pitches
    variable bar 80
    variable cut1 52
    variable cut2 60
    variable cut3 64
}

proc ::ota_layout::reset {} {
    variable flip 0
    variable axis 0
    variable terminals {}
    variable metal2 {}
    variable metal3 {}
    variable metal4 {}
    variable rails {}
    variable channel {}
    variable extend {}
    variable level_of {}
}

proc ::ota_layout::um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc ::ota_layout::mirror_x {x} {
    variable flip
    variable axis
    if {$flip} {return [expr {2 * $axis - $x}]}
    return $x
}

proc ::ota_layout::paint_rect {layer x0 y0 x1 y1} {
    set a [mirror_x $x0]
    set b [mirror_x $x1]
    if {$a > $b} {lassign [list $a $b] b a}
    box ${a}i ${y0}i ${b}i ${y1}i
    paint $layer
}

proc ::ota_layout::paint_square {layer x y size} {
    set half [expr {$size / 2}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::ota_layout::add_terminal {net x0 x1 y {first 0}} {
    variable terminals
    variable metal2
    variable bar
    lappend terminals [list $net $x0 $x1 $y $first]
    lappend metal2 [list $net $x0 [expr {$y - $bar / 2}] $x1 [expr {$y + $bar / 2}]]
}

# device extents, from the geometry that the kit's generators draw

proc ::ota_layout::mos_pitch {l} {
    return [expr {[um $l] + 58}]
}

proc ::ota_layout::mos_width {l nf} {
    return [expr {$nf * [mos_pitch $l] + 334}]
}

proc ::ota_layout::mos_height {kind w} {
    set margin [expr {[string match pfet* $kind] ? 219 : 210}]
    return [expr {[um $w] + 2 * $margin}]
}

proc ::ota_layout::res_width {} {
    return 400
}

proc ::ota_layout::res_height {l} {
    return [expr {[um $l] + 832}]
}

proc ::ota_layout::instance_centre {name} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# transistor with its own guard ring, every finger's gate, both diffusion nets and the ring
# brought to metal2 bars; nets is a dict of gate, a (even diffusion columns), b (odd) and body

proc ::ota_layout::place_mos {name kind w l nf cx cy nets {extra 0}} {
    variable bar
    variable cut1

    set is_p [string match pfet* $kind]
    set width [um $w]
    set half [expr {$width / 2}]
    set length [um $l]
    set pitch [mos_pitch $l]
    set reach [expr {$nf * $pitch / 2}]
    set ring [expr {$reach + 131}]
    set span [expr {$ring + $extra}]
    set fixed_x [expr {$reach + 114}]
    set fixed_y [expr {$half + ($is_p ? 166 : 157)}]

    set placed_x [mirror_x $cx]
    box [expr {$placed_x - $fixed_x}]i [expr {$cy - $fixed_y}]i [expr {$placed_x - $fixed_x}]i [expr {$cy - $fixed_y}]i
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 1
    if {[instance_centre $name] ne [list $placed_x $cy]} {
        error "$name placed at [instance_centre $name], expected $placed_x $cy"
    }

    # gate pads joined on the gate side
    set gate_gap [expr {$is_p ? 41 : 32}]
    set pad [expr {max($length / 2 - 4, 29)}]
    set side [expr {$is_p ? -1 : 1}]
    set gate0 [expr {$cy + $side * ($half + $gate_gap)}]
    set gate1 [expr {$cy + $side * ($half + $gate_gap + $bar)}]
    if {$gate0 > $gate1} {lassign [list $gate0 $gate1] gate1 gate0}
    set gate_y [expr {($gate0 + $gate1) / 2}]
    set first [expr {$cx - $reach + $pitch / 2}]
    set last [expr {$cx + $reach - $pitch / 2}]
    paint_rect metal1 [expr {$first - $pad}] $gate0 [expr {$last + $pad}] $gate1
    for {set finger 0} {$finger < $nf} {incr finger} {
        paint_square via1 [expr {$first + $finger * $pitch}] $gate_y $cut1
    }
    paint_rect metal2 [expr {$cx - $span}] $gate0 [expr {$cx + $span}] $gate1

    # the generator's pads on the far side are under the metal1 area rule, so they are stretched
    set far0 [expr {$cy - $side * ($half + $gate_gap)}]
    set far1 [expr {$cy - $side * ($half + $gate_gap + 74)}]
    if {$far0 > $far1} {lassign [list $far0 $far1] far1 far0}
    for {set finger 0} {$finger < $nf} {incr finger} {
        set x [expr {$first + $finger * $pitch}]
        paint_rect metal1 [expr {$x - $pad}] $far0 [expr {$x + $pad}] $far1
    }
    add_terminal [dict get $nets gate] [expr {$cx - $span}] [expr {$cx + $span}] $gate_y

    # source and drain bars
    if {$nf == 1 && $width < 240} {
        set left [expr {$cx - $reach}]
        set right [expr {$cx + $reach}]
        foreach x [list $left $right] {
            paint_rect metal1 [expr {$x - $cut1 / 2}] [expr {$cy - 38}] [expr {$x + $cut1 / 2}] [expr {$cy + 38}]
            paint_square via1 $x $cy $cut1
        }
        paint_rect metal2 [expr {$cx - $span}] [expr {$cy - $bar / 2}] [expr {$left + $cut1 / 2}] [expr {$cy + $bar / 2}]
        paint_rect metal2 [expr {$right - $cut1 / 2}] [expr {$cy - $bar / 2}] [expr {$cx + $span}] [expr {$cy + $bar / 2}]
        add_terminal [dict get $nets a] [expr {$cx - $span}] [expr {$left + $cut1 / 2}] $cy
        add_terminal [dict get $nets b] [expr {$right - $cut1 / 2}] [expr {$cx + $span}] $cy
    } else {
        set offset [expr {($half / 2) & ~1}]
        foreach column_net {a b} parity {0 1} bar_y [list [expr {$cy + $side * $offset}] [expr {$cy - $side * $offset}]] {
            for {set column $parity} {$column <= $nf} {incr column 2} {
                set x [expr {$cx - $reach + $column * $pitch}]
                paint_rect metal1 [expr {$x - $cut1 / 2}] [expr {$bar_y - 38}] [expr {$x + $cut1 / 2}] [expr {$bar_y + 38}]
                paint_square via1 $x $bar_y $cut1
            }
            paint_rect metal2 [expr {$cx - $span}] [expr {$bar_y - $bar / 2}] [expr {$cx + $span}] [expr {$bar_y + $bar / 2}]
            add_terminal [dict get $nets $column_net] [expr {$cx - $span}] [expr {$cx + $span}] $bar_y
        }
    }

    # ring tie on the side away from the gate
    set r0 [expr {$is_p ? 149 : 140}]
    set tap0 [expr {$cy - $side * ($half + $r0 + 34)}]
    set tap1 [expr {$cy - $side * ($half + $r0)}]
    if {$tap0 > $tap1} {lassign [list $tap0 $tap1] tap1 tap0}
    set tie0 [expr {$cy - $side * ($half + $r0 - 6)}]
    set tie1 [expr {$cy - $side * ($half + $r0 + 74)}]
    if {$tie0 > $tie1} {lassign [list $tie0 $tie1] tie1 tie0}
    paint_rect viali [expr {$cx - $reach - 97}] $tap0 [expr {$cx + $reach + 97}] $tap1
    paint_rect metal1 [expr {$cx - $ring}] $tie0 [expr {$cx + $ring}] $tie1
    set tie_y [expr {($tie0 + $tie1) / 2}]
    foreach x [list [expr {$cx - $ring + 60}] $cx [expr {$cx + $ring - 60}]] {
        paint_square via1 $x $tie_y $cut1
    }
    paint_rect metal2 [expr {$cx - $span}] $tie0 [expr {$cx + $span}] $tie1
    add_terminal [dict get $nets body] [expr {$cx - $span}] [expr {$cx + $span}] $tie_y
}

# poly resistor in one straight segment, both heads brought to metal2 bars

proc ::ota_layout::place_res {name l cx cy top_net bottom_net} {
    variable bar
    variable cut1

    set height [res_height $l]
    set placed_x [mirror_x $cx]
    box [expr {$placed_x - 35}]i [expr {$cy - $height / 2}]i [expr {$placed_x - 35}]i [expr {$cy - $height / 2}]i
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx 1 guard 0
    if {[instance_centre $name] ne [list $placed_x $cy]} {
        error "$name placed at [instance_centre $name], expected $placed_x $cy"
    }
    set reach [expr {[res_width] / 2}]
    foreach net [list $top_net $bottom_net] side {1 -1} {
        set y [expr {$cy + $side * ($height / 2 - 216)}]
        paint_rect metal1 [expr {$cx - $cut1 / 2}] [expr {$y - 38}] [expr {$cx + $cut1 / 2}] [expr {$y + 38}]
        paint_square via1 $cx $y $cut1
        paint_rect metal2 [expr {$cx - $reach}] [expr {$y - $bar / 2}] [expr {$cx + $reach}] [expr {$y + $bar / 2}]
        add_terminal $net [expr {$cx - $reach}] [expr {$cx + $reach}] $y
    }
}

# a row of devices, bottoms aligned, returns the right edge
# each item is {name kind w l nf nets} or {name res l top bottom}

proc ::ota_layout::place_row {x bottom gap items} {
    foreach item $items {
        lassign $item name kind
        if {$kind eq "res"} {
            lassign $item name kind l top_net bottom_net
            set width [res_width]
            set height [res_height $l]
            place_res $name $l [expr {$x + $width / 2}] [expr {$bottom + $height / 2}] $top_net $bottom_net
        } else {
            lassign $item name kind w l nf nets
            set width [mos_width $l $nf]
            set height [mos_height $kind $w]
            place_mos $name $kind $w $l $nf [expr {$x + $width / 2}] [expr {$bottom + $height / 2}] $nets \
                [expr {$gap / 2 - 30}]
        }
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
}

proc ::ota_layout::row_height {items} {
    set height 0
    foreach item $items {
        lassign $item name kind
        if {$kind eq "res"} {
            set height [expr {max($height, [res_height [lindex $item 2]])}]
        } else {
            set height [expr {max($height, [mos_height $kind [lindex $item 2]])}]
        }
    }
    return $height
}

proc ::ota_layout::mos {name kind w l nf gate a b body} {
    return [list $name $kind $w $l $nf [dict create gate $gate a $a b $b body $body]]
}

# ports

proc ::ota_layout::stub {net x top} {
    variable pins
    variable metal2
    paint_rect metal2 [expr {$x - 50}] 0 [expr {$x + 50}] $top
    lappend metal2 [list $net [expr {$x - 50}] 0 [expr {$x + 50}] $top]
    label_port $net metal2 [expr {$x - 50}] 0 [expr {$x + 50}] $top
    dict set pins $net [list [expr {[mirror_x $x] / 200.0}] 0.0]
    add_terminal $net [expr {$x - 50}] [expr {$x + 50}] [expr {$top - 40}] 1
}

proc ::ota_layout::label_port {net layer x0 y0 x1 y1} {
    set a [mirror_x $x0]
    set b [mirror_x $x1]
    if {$a > $b} {lassign [list $a $b] b a}
    box ${a}i ${y0}i ${b}i ${y1}i
    label $net FreeSans 0 0 0 0 center $layer
    port make
}

proc ::ota_layout::rail {net x0 x1 y0 y1} {
    variable pins
    variable metal3
    box ${x0}i ${y0}i ${x1}i ${y1}i
    paint metal3
    label_port $net metal3 $x0 $y0 $x1 $y1
    dict set pins $net [list [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}]]
}

# routing: every terminal bar gets a metal3 riser to its net's metal4 track, or to the
# rail for vdd and vss; risers and tracks are checked against everything of other nets

# shapes of one net may share a column, otherwise they keep the spacing rule
proc ::ota_layout::clear_of {shapes net x0 y0 x1 y1 {spacing 60} {loose 0}} {
    foreach shape $shapes {
        lassign $shape other a0 b0 a1 b1
        set dx [expr {max($a0 - $x1, $x0 - $a1)}]
        set dy [expr {max($b0 - $y1, $y0 - $b1)}]
        if {$dx >= $spacing || $dy >= $spacing} continue
        if {$other eq $net && ($loose && $dx <= 0 && $dy <= 0 || $a0 == $x0 && $a1 == $x1 || [lindex $shape 5] eq "rail")} continue
        return 0
    }
    return 1
}

proc ::ota_layout::choose_track {net x0 x1 wanted avoid} {
    variable metal4
    variable bar
    variable route_floor
    variable route_ceiling
    for {set step 0} {$step < 4000} {incr step} {
        set y [expr {$wanted + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 20}]
        if {$y < $route_floor || $y > $route_ceiling} continue
        set near 0
        foreach level $avoid {
            if {abs($y - $level) < 160} {set near 1; break}
        }
        if {$near} continue
        if {[clear_of $metal4 $net $x0 [expr {$y - $bar / 2}] $x1 [expr {$y + $bar / 2}]]} {
            lappend metal4 [list $net $x0 [expr {$y - $bar / 2}] $x1 [expr {$y + $bar / 2}]]
            return $y
        }
    }
    error "no track for $net"
}

# a riser also picks up every bar of its own net that it crosses. Among the free columns the
# one that picks up most wins, then the one nearest the bar centre. A column beside the bar
# is allowed too, and the bar is then stretched to it.
proc ::ota_layout::riser {net x0 x1 y target to_track pending} {
    variable metal2
    variable metal3
    variable bar
    variable cut2
    variable cut3
    set reach 3000
    set grid 140
    set low [expr {min($y, $target) - $bar / 2}]
    set high [expr {max($y, $target) + $bar / 2}]
    if {$high - $low < 160} {set high [expr {$low + 160}]}
    set centre [expr {(($x0 + $x1) / 2) & ~1}]
    set best {}
    set best_score -1
    set start [expr {(($x0 + $bar / 2 - $reach) / $grid) * $grid + $grid / 2}]
    for {set x $start} {$x + $bar / 2 <= $x1 + $reach} {incr x $grid} {
        if {$x - $bar / 2 < $x0 - $reach} continue
        set a [expr {$x - $bar / 2}]
        set b [expr {$x + $bar / 2}]
        set stretch [expr {max(0, $x0 - $a, $b - $x1)}]
        if {$stretch > 0 && ![clear_of $metal2 $net [expr {min($a, $x0)}] [expr {$y - $bar / 2}] [expr {max($b, $x1)}] [expr {$y + $bar / 2}] 30 1]} continue
        if {![clear_of $metal3 $net $a $low $b $high]} continue
        set picked {}
        dict for {index terminal} $pending {
            lassign $terminal other c0 c1 level
            if {$other eq $net && $level > $low + $bar / 2 - 1 && $level < $high - $bar / 2 + 1 && $c0 <= $a && $b <= $c1} {
                lappend picked $index
            }
        }
        set score [expr {[llength $picked] * 100000 - abs($x - $centre) - 20 * $stretch}]
        if {$best eq {} || $score > $best_score} {
            set best_score $score
            set best [list $x $picked]
        }
    }
    if {$best eq {}} {
        set blocking {}
        foreach shape $metal3 {
            lassign $shape other a0 b0 a1 b1
            if {$a1 > $x0 - $reach && $a0 < $x1 + $reach && $b1 > $low && $b0 < $high} {
                lappend blocking "$other [expr {$a0 / 200.0}]-[expr {$a1 / 200.0}] [expr {$b0 / 200.0}]-[expr {$b1 / 200.0}]"
            }
        }
        error "no riser for $net at [expr {$x0 / 200.0}] [expr {$y / 200.0}] to [expr {$target / 200.0}], blocked by [join $blocking {, }]"
    }
    lassign $best x picked
    set a [expr {$x - $bar / 2}]
    set b [expr {$x + $bar / 2}]
    if {$a < $x0 || $b > $x1} {
        set left [expr {min($a, $x0)}]
        set right [expr {max($b, $x1)}]
        paint_rect metal2 $left [expr {$y - $bar / 2}] $right [expr {$y + $bar / 2}]
        lappend metal2 [list $net $left [expr {$y - $bar / 2}] $right [expr {$y + $bar / 2}]]
    }
    lappend metal3 [list $net $a $low $b $high]
    paint_rect metal3 $a $low $b $high
    foreach index $picked {
        paint_square via2 $x [lindex [dict get $pending $index] 3] $cut2
    }
    paint_square via2 $x $y $cut2
    if {$to_track} {paint_square via3 $x $target $cut3}
    return $picked
}

# channel holds the metal4 level of every port net, extend the x that a track must reach
proc ::ota_layout::route {} {
    variable terminals
    variable metal3
    variable rails
    variable channel
    variable extend
    variable level_of
    variable bar

    set by_net [dict create]
    foreach terminal $terminals {
        dict lappend by_net [lindex $terminal 0] $terminal
    }

    # tracks
    set ordered {}
    foreach net [dict keys $channel] {
        if {[dict exists $by_net $net]} {lappend ordered $net}
    }
    foreach net [dict keys $by_net] {
        if {$net ni $ordered && ![dict exists $rails $net]} {lappend ordered $net}
    }
    foreach net $ordered {
        set x0 1000000000
        set x1 -1000000000
        set levels {}
        foreach terminal [dict get $by_net $net] {
            lassign $terminal - a b y
            set x0 [expr {min($x0, $a)}]
            set x1 [expr {max($x1, $b)}]
            lappend levels $y
        }
        if {[dict exists $extend $net]} {
            set x0 [expr {min($x0, [dict get $extend $net])}]
            set x1 [expr {max($x1, [dict get $extend $net])}]
        }
        if {$x1 - $x0 < 300} {set x1 [expr {$x0 + 300}]}
        set levels [lsort -integer $levels]
        if {[dict exists $channel $net]} {
            set wanted [dict get $channel $net]
        } else {
            set wanted [lindex $levels [expr {[llength $levels] / 2}]]
        }
        dict set level_of $net [choose_track $net $x0 $x1 $wanted $levels]
    }

    # risers: stubs and narrow bars first, then the longest
    set jobs {}
    set pending [dict create]
    set index 0
    foreach net [dict keys $by_net] {
        foreach terminal [dict get $by_net $net] {
            lassign $terminal - x0 x1 y first
            if {[dict exists $rails $net]} {
                set target [dict get $rails $net]
                set to_track 0
            } else {
                set target [dict get $level_of $net]
                set to_track 1
            }
            set length [expr {abs($target - $y)}]
            if {$first} {
                set rank [expr {3000000 + $length}]
            } elseif {$x1 - $x0 < 600} {
                set rank [expr {2000000 - ($x1 - $x0)}]
            } else {
                set rank $length
            }
            lappend jobs [list $rank $net $x0 $x1 $y $target $to_track $index]
            dict set pending $index $terminal
            incr index
        }
    }
    foreach job [lsort -integer -decreasing -index 0 $jobs] {
        lassign $job - net x0 x1 y target to_track index
        if {![dict exists $pending $index]} continue
        dict unset pending $index
        foreach done [riser $net $x0 $x1 $y $target $to_track $pending] {
            dict unset pending $done
        }
    }

    # tracks painted over the span of their risers
    foreach net [dict keys $level_of] {
        set y [dict get $level_of $net]
        set xs {}
        foreach shape $metal3 {
            lassign $shape other a0 b0 a1 b1
            if {$other eq $net && $b0 <= $y && $y <= $b1} {lappend xs $a0 $a1}
        }
        if {[dict exists $extend $net]} {lappend xs [dict get $extend $net]}
        set xs [lsort -integer $xs]
        set a [lindex $xs 0]
        set b [lindex $xs end]
        if {$b - $a < 300} {set b [expr {$a + 300}]}
        paint_rect metal4 $a [expr {$y - $bar / 2}] $b [expr {$y + $bar / 2}]
    }
}

proc ::ota_layout::set_rails {width vss_top vdd_bottom} {
    variable metal3
    variable rails
    variable route_floor
    variable route_ceiling
    lappend metal3 [list vss -10000 -10000 [expr {$width + 10000}] $vss_top rail]
    lappend metal3 [list vdd -10000 $vdd_bottom [expr {$width + 10000}] [expr {$vdd_bottom + 10000}] rail]
    set rails [dict create vss [expr {$vss_top - 40}] vdd [expr {$vdd_bottom + 40}]]
    set route_floor [expr {$vss_top + 320}]
    set route_ceiling [expr {$vdd_bottom - 200}]
}

proc ::ota_layout::channel_levels {nets} {
    variable channel
    set channel [dict create]
    set level 960
    foreach net $nets {
        dict set channel $net $level
        incr level 160
    }
    return $level
}

proc ::ota_layout::open_cell {name} {
    load $name
    snap internal
}

# switch cell

proc ::ota_layout::switch_rows {side} {
    set n_row [list \
        [mos xsn_${side}p nfet_01v8_lvt 2 0.15 1 reset y1_${side}_n vg_${side}_p vss] \
        [mos xsn_${side}n nfet_01v8_lvt 2 0.15 1 reset y1_${side}_p vg_${side}_n vss] \
        [mos xton_${side} nfet_01v8_lvt 2 0.15 1 split_off t_${side}_p t_${side}_n vss]]
    set p_row [list \
        [mos xsp_${side}p pfet_01v8_lvt 4 0.35 1 reset_b y1_${side}_n vg_${side}_p vdd] \
        [mos xsp_${side}n pfet_01v8_lvt 4 0.35 1 reset_b y1_${side}_p vg_${side}_n vdd] \
        [mos xtop_${side} pfet_01v8_lvt 4 0.35 1 split_off_b t_${side}_p t_${side}_n vdd]]
    return [list $n_row $p_row]
}

proc ::ota_layout::switch_half {side centre n_bottom p_bottom vdd_bottom} {
    variable flip
    variable axis
    variable extend
    variable level_of

    set shared {reset reset_b split_off split_off_b}
    set own [list y1_${side}_p y1_${side}_n vg_${side}_p vg_${side}_n t_${side}_p t_${side}_n]
    reset
    set flip [expr {$side eq "q"}]
    set axis $centre
    set_rails [expr {2 * $centre}] 640 $vdd_bottom
    channel_levels [concat $own $shared]
    foreach net $shared {dict set extend $net $centre}

    set x 400
    foreach net $own {
        stub $net $x 800
        incr x 640
    }
    lassign [switch_rows $side] n_row p_row
    place_row 600 $n_bottom 800 $n_row
    place_row 600 $p_bottom 800 $p_row

    route
    return $level_of
}

proc ::ota_layout::draw_switch_cell {} {
    variable pins
    open_cell integrator1_switches
    set pins [dict create]
    set centre 5200
    set width [expr {2 * $centre}]

    # ten port tracks above the stubs, then the nfet and pfet rows
    lassign [switch_rows i] n_row p_row
    set n_bottom [expr {[channel_levels {1 2 3 4 5 6 7 8 9 10}] + 200}]
    set p_bottom [expr {$n_bottom + [row_height $n_row] + 600}]
    set vdd_bottom [expr {$p_bottom + [row_height $p_row] + 240}]

    foreach side {i q} {
        set levels [switch_half $side $centre $n_bottom $p_bottom $vdd_bottom]
    }

    # shared controls enter near the centre line
    reset
    foreach net {reset reset_b split_off split_off_b} x [list [expr {$centre - 960}] [expr {$centre - 320}] [expr {$centre + 320}] [expr {$centre + 960}]] {
        stub $net $x 800
        set level [dict get $levels $net]
        paint_rect metal3 [expr {$x - 40}] 720 [expr {$x + 40}] [expr {$level + 40}]
        paint_square via2 $x 760 60
        paint_square via3 $x $level 64
    }

    rail vss 0 $width 0 640
    rail vdd 0 $width $vdd_bottom [expr {$vdd_bottom + 640}]
    select clear
    return $pins
}

# amplifier: input pair and tail at the lower left, sinks, cascodes and bias beside them,
# the common-mode sensing at the lower right, pfets in one well above

proc ::ota_layout::draw_amplifier {} {
    variable pins
    open_cell integrator1_ota
    reset
    set pins [dict create]

    set ports {inp inn outp outn vocm ibias}
    set n_bottom [expr {[channel_levels $ports] + 200}]
    set n_band [mos_height nfet_01v8 42.56]
    set p_bottom [expr {$n_bottom + $n_band + 600}]
    set p_band [mos_height pfet_01v8 75]
    set vdd_bottom [expr {$p_bottom + $p_band + 240}]
    set_rails 100000 640 $vdd_bottom

    set x 800
    foreach net $ports {
        stub $net $x 800
        incr x 640
    }

    # input pair (abba) and tail
    set right [place_row 600 $n_bottom 600 [list \
        [mos xm1a nfet_01v8_lvt 42 1 2 inp tail folda vss] \
        [mos xm2a nfet_01v8_lvt 42 1 2 inn tail foldb vss] \
        [mos xm2b nfet_01v8_lvt 42 1 2 inn tail foldb vss] \
        [mos xm1b nfet_01v8_lvt 42 1 2 inp tail folda vss] \
        [mos xm0 nfet_01v8 42.56 1 5 ibias vss tail vss]]]
    set column [expr {$right + 400}]

    # output sinks and their cascodes, cmfb tails
    set y $n_bottom
    set row [list \
        [mos xm9a nfet_01v8 15 1 1 ctrl sinka vss vss] \
        [mos xm10a nfet_01v8 15 1 1 ctrl sinkb vss vss] \
        [mos xm10b nfet_01v8 15 1 1 ctrl sinkb vss vss] \
        [mos xm9b nfet_01v8 15 1 1 ctrl sinka vss vss]]
    place_row $column $y 400 $row
    set y [expr {$y + [row_height $row] + 400}]
    set row [list \
        [mos xm7a nfet_01v8 10 0.5 1 vbcn outn sinka vss] \
        [mos xm8a nfet_01v8 10 0.5 1 vbcn outp sinkb vss] \
        [mos xm8b nfet_01v8 10 0.5 1 vbcn outp sinkb vss] \
        [mos xm7b nfet_01v8 10 0.5 1 vbcn outn sinka vss] \
        [mos xmn nfet_01v8 10 1 1 ctrl ctrl vss vss]]
    set right [place_row $column $y 400 $row]
    set y [expr {$y + [row_height $row] + 400}]
    place_row $column $y 400 [list \
        [mos xmta1 nfet_01v8 7.6 1 1 ibias sa1 vss vss] \
        [mos xmta2 nfet_01v8 7.6 1 1 ibias sa2 vss vss] \
        [mos xmtb2 nfet_01v8 7.6 1 1 ibias sb2 vss vss] \
        [mos xmtb1 nfet_01v8 7.6 1 1 ibias sb1 vss vss]]
    set column [expr {$right + 400}]

    # cmfb pairs, degeneration resistors and the bias branch
    set row [list \
        [mos xma1 nfet_01v8_lvt 5 1 1 outp sense sa1 vss] \
        [mos xma2 nfet_01v8_lvt 5 1 1 vocm refer sa2 vss] \
        [mos xmb2 nfet_01v8_lvt 5 1 1 vocm refer sb2 vss] \
        [mos xmb1 nfet_01v8_lvt 5 1 1 outn sense sb1 vss]]
    set right [place_row $column $n_bottom 400 $row]
    set y [expr {$n_bottom + [row_height $row] + 400}]
    set x [place_row $column $y 400 [list \
        [list xrda res 29.2 sa2 sa1] \
        [list xrdb res 29.2 sb2 sb1]]]
    set row [list \
        [mos xmb nfet_01v8 15.2 1 1 ibias ibias vss vss] \
        [mos xmbn nfet_01v8 15.2 1 1 ibias vbp vss vss]]
    set x [expr {$x + 400}]
    set right [expr {max($right, [place_row $x $y 400 $row])}]
    set y [expr {$y + [row_height $row] + 400}]
    place_row $x $y 400 [list \
        [mos xmpn nfet_01v8 7.6 1 1 ibias vbcp vss vss] \
        [mos xmcn nfet_01v8 0.83 1 1 vbcn vbcn vss vss]]

    # folding sources (abba)
    set column [expr {[place_row 600 $p_bottom 600 [list \
        [mos xm3a pfet_01v8 75 1 2 vbp vdd folda vdd] \
        [mos xm4a pfet_01v8 75 1 2 vbp vdd foldb vdd] \
        [mos xm4b pfet_01v8 75 1 2 vbp vdd foldb vdd] \
        [mos xm3b pfet_01v8 75 1 2 vbp vdd folda vdd]]] + 600}]

    # cascodes (abba) and the bias diode
    set row [list \
        [mos xm5a pfet_01v8 28.5 0.5 2 vbcp folda outn vdd] \
        [mos xm6a pfet_01v8 28.5 0.5 2 vbcp foldb outp vdd] \
        [mos xm6b pfet_01v8 28.5 0.5 2 vbcp foldb outp vdd] \
        [mos xm5b pfet_01v8 28.5 0.5 2 vbcp folda outn vdd]]
    set x [place_row $column $p_bottom 600 $row]
    set p_right [place_row [expr {$x + 400}] $p_bottom 400 [list \
        [mos xmbp pfet_01v8 30 1 1 vbp vbp vdd vdd]]]

    # cmfb loads and the cascode bias
    set y [expr {$p_bottom + [row_height $row] + 400}]
    set x [place_row $column $y 400 [list \
        [mos xmd2 pfet_01v8_lvt 22 1 2 refer vdd refer vdd] \
        [mos xmd1 pfet_01v8_lvt 22 1 2 sense vdd sense vdd] \
        [mos xmm pfet_01v8_lvt 22 1 2 sense vdd ctrl vdd] \
        [mos xmcp pfet_01v8 15 1 1 vbp vbcn vdd vdd] \
        [mos xmpp pfet_01v8 1.2 0.5 1 vbcp vbcp vdd vdd]]]
    set p_right [expr {max($p_right, $x)}]

    paint_rect nwell 600 $p_bottom $p_right [expr {$p_bottom + $p_band}]
    route
    set width [expr {max($right, $p_right) + 600}]
    rail vss 0 $width 0 640
    rail vdd 0 $width $vdd_bottom [expr {$vdd_bottom + 640}]
    select clear
    return $pins
}

proc draw_ota {} {
    return [::ota_layout::draw_amplifier]
}

proc draw_switches {} {
    return [::ota_layout::draw_switch_cell]
}

# coordinates are in magic internal units of 0.005 um (magscale 1 2)

namespace eval ::ota_layout {
    variable flip 0
    variable axis 0
    variable pins {}
    variable tracks {}
    variable rails {}
    variable landings {}
    variable joins {}

    # metal widths and cuts
    variable bar 80
    variable cut1 52
    variable cut2 60
    variable cut3 64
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

# wiring
# every bar rises in metal3, at a fixed place along it, to the nearer of its net's metal4 tracks.
# vss drops to its rail and vdd rises to its own. a net with two tracks has them joined by one
# riser at a fixed x.

proc ::ota_layout::begin_wiring {table vss_top vdd_bottom {join_x {}}} {
    variable tracks
    variable rails
    variable landings
    variable joins
    set tracks [dict create]
    dict for {net levels} $table {
        dict set tracks $net [lmap level $levels {um $level}]
    }
    set joins $join_x
    set rails [dict create vss [expr {$vss_top - 40}] vdd [expr {$vdd_bottom + 40}]]
    set landings [dict create]
}

proc ::ota_layout::riser {net x y} {
    variable tracks
    variable rails
    variable landings
    variable bar
    variable cut2
    variable cut3
    if {[dict exists $rails $net]} {
        set target [dict get $rails $net]
    } else {
        set target {}
        foreach level [dict get $tracks $net] {
            if {$target eq "" || abs($level - $y) < abs($target - $y)} {set target $level}
        }
        paint_square via3 $x $target $cut3
        dict lappend landings [list $net $target] [mirror_x $x]
    }
    set low [expr {min($y, $target) - $bar / 2}]
    set high [expr {max($y, $target) + $bar / 2}]
    if {$high - $low < 160} {
        incr low -40
        incr high 40
    }
    paint_rect metal3 [expr {$x - $bar / 2}] $low [expr {$x + $bar / 2}] $high
    paint_square via2 $x $y $cut2
}

# spec is a net, optionally followed by left, centre or right and a shift in um
proc ::ota_layout::terminal {spec x0 x1 y where} {
    variable bar
    lassign $spec net place shift
    if {$place ne ""} {set where $place}
    switch $where {
        left {set x [expr {$x0 + $bar / 2}]}
        centre {set x [expr {($x0 + $x1) / 2}]}
        right {set x [expr {$x1 - $bar / 2}]}
    }
    if {$shift ne ""} {
        incr x [um $shift]
    }
    if {$x - $bar / 2 < $x0 || $x + $bar / 2 > $x1} {
        error "riser of $net at [expr {$x / 200.0}] leaves its bar"
    }
    riser $net $x $y
}

proc ::ota_layout::finish_wiring {} {
    variable tracks
    variable landings
    variable joins
    variable flip
    variable bar
    variable cut3
    set flip 0
    dict for {net place} $joins {
        set x [um $place]
        set levels [lsort -integer [dict get $tracks $net]]
        paint_rect metal3 [expr {$x - $bar / 2}] [expr {[lindex $levels 0] - $bar / 2}] \
            [expr {$x + $bar / 2}] [expr {[lindex $levels end] + $bar / 2}]
        foreach level $levels {
            paint_square via3 $x $level $cut3
            dict lappend landings [list $net $level] $x
        }
    }
    dict for {key xs} $landings {
        lassign $key net y
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $bar / 2}]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs] + $bar / 2, $x0 + 300)}]
        paint_rect metal4 $x0 [expr {$y - $bar / 2}] $x1 [expr {$y + $bar / 2}]
    }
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
# brought to metal2 bars; nets is a dict of gate, a (even diffusion columns), b (odd) and body.
# the a bar lies on the gate side unless swap is set.

proc ::ota_layout::place_mos {name kind w l nf cx cy nets swap {extra 0}} {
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
    set left [expr {$cx - $span}]
    set right [expr {$cx + $span}]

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
    paint_rect metal2 $left $gate0 $right $gate1
    terminal [dict get $nets gate] $left $right $gate_y left

    # the generator's pads on the far side are under the metal1 area rule, so they are stretched
    set far0 [expr {$cy - $side * ($half + $gate_gap)}]
    set far1 [expr {$cy - $side * ($half + $gate_gap + 74)}]
    if {$far0 > $far1} {lassign [list $far0 $far1] far1 far0}
    for {set finger 0} {$finger < $nf} {incr finger} {
        set x [expr {$first + $finger * $pitch}]
        paint_rect metal1 [expr {$x - $pad}] $far0 [expr {$x + $pad}] $far1
    }

    # source and drain bars
    if {$nf == 1 && $width < 240} {
        set a_end [expr {$cx - $reach}]
        set b_end [expr {$cx + $reach}]
        foreach x [list $a_end $b_end] {
            paint_rect metal1 [expr {$x - $cut1 / 2}] [expr {$cy - 38}] [expr {$x + $cut1 / 2}] [expr {$cy + 38}]
            paint_square via1 $x $cy $cut1
        }
        paint_rect metal2 $left [expr {$cy - $bar / 2}] [expr {$a_end + $cut1 / 2}] [expr {$cy + $bar / 2}]
        paint_rect metal2 [expr {$b_end - $cut1 / 2}] [expr {$cy - $bar / 2}] $right [expr {$cy + $bar / 2}]
        terminal [dict get $nets a] $left [expr {$a_end + $cut1 / 2}] $cy right
        terminal [dict get $nets b] [expr {$b_end - $cut1 / 2}] $right $cy right
    } else {
        set offset [expr {($half / 2) & ~1}]
        set near [expr {$cy + $side * $offset}]
        set far [expr {$cy - $side * $offset}]
        if {$swap} {lassign [list $near $far] far near}
        foreach column_net {a b} parity {0 1} bar_y [list $near $far] {
            for {set column $parity} {$column <= $nf} {incr column 2} {
                set x [expr {$cx - $reach + $column * $pitch}]
                paint_rect metal1 [expr {$x - $cut1 / 2}] [expr {$bar_y - 38}] [expr {$x + $cut1 / 2}] [expr {$bar_y + 38}]
                paint_square via1 $x $bar_y $cut1
            }
            paint_rect metal2 $left [expr {$bar_y - $bar / 2}] $right [expr {$bar_y + $bar / 2}]
            terminal [dict get $nets $column_net] $left $right $bar_y right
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
    paint_rect metal2 $left $tie0 $right $tie1
    terminal [dict get $nets body] $left $right $tie_y right
}

# poly resistor in one straight segment, both heads brought to metal2 bars

proc ::ota_layout::place_res {name l cx cy top bottom} {
    variable bar
    variable cut1

    set height [res_height $l]
    set placed_x [mirror_x $cx]
    box [expr {$placed_x - 35}]i [expr {$cy - $height / 2}]i [expr {$placed_x - 35}]i [expr {$cy - $height / 2}]i
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx 1 guard 0
    if {[instance_centre $name] ne [list $placed_x $cy]} {
        error "$name placed at [instance_centre $name], expected $placed_x $cy"
    }
    set left [expr {$cx - [res_width] / 2}]
    set right [expr {$cx + [res_width] / 2}]
    foreach spec [list $top $bottom] side {1 -1} {
        set y [expr {$cy + $side * ($height / 2 - 216)}]
        paint_rect metal1 [expr {$cx - $cut1 / 2}] [expr {$y - 38}] [expr {$cx + $cut1 / 2}] [expr {$y + 38}]
        paint_square via1 $cx $y $cut1
        paint_rect metal2 $left [expr {$y - $bar / 2}] $right [expr {$y + $bar / 2}]
        terminal $spec $left $right $y centre
    }
}

# a row of devices, bottoms aligned, returns the right edge
# each item is {name kind w l nf nets swap} or {name res l top bottom}

proc ::ota_layout::place_row {x bottom gap items} {
    foreach item $items {
        lassign $item name kind
        if {$kind eq "res"} {
            lassign $item name kind l top_net bottom_net
            set width [res_width]
            set height [res_height $l]
            place_res $name $l [expr {$x + $width / 2}] [expr {$bottom + $height / 2}] $top_net $bottom_net
        } else {
            lassign $item name kind w l nf nets swap
            set width [mos_width $l $nf]
            set height [mos_height $kind $w]
            place_mos $name $kind $w $l $nf [expr {$x + $width / 2}] [expr {$bottom + $height / 2}] $nets $swap \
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

proc ::ota_layout::mos {name kind w l nf gate a b body {swap ""}} {
    return [list $name $kind $w $l $nf [dict create gate $gate a $a b $b body $body] [expr {$swap eq "swap"}]]
}

# ports

proc ::ota_layout::label_port {net layer x0 y0 x1 y1} {
    set a [mirror_x $x0]
    set b [mirror_x $x1]
    if {$a > $b} {lassign [list $a $b] b a}
    box ${a}i ${y0}i ${b}i ${y1}i
    label $net FreeSans 100 0 0 0 center $layer
    port make
}

proc ::ota_layout::stub {net x top} {
    variable pins
    paint_rect metal2 [expr {$x - 50}] 0 [expr {$x + 50}] $top
    label_port $net metal2 [expr {$x - 50}] 0 [expr {$x + 50}] $top
    dict set pins $net [list [expr {[mirror_x $x] / 200.0}] 0.0]
    riser $net $x [expr {$top - 40}]
}

proc ::ota_layout::rail {net x0 x1 y0 y1} {
    variable pins
    box ${x0}i ${y0}i ${x1}i ${y1}i
    paint metal3
    label_port $net metal3 $x0 $y0 $x1 $y1
    dict set pins $net [list [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}]]
}

# load reads a cell left on disk by an earlier run, so whatever it holds is deleted first
proc ::ota_layout::open_cell {name} {
    load $name -silent
    snap internal
    select top cell
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
}

# switch cell: per half, nfets in one row and pfets above, the tracks in a channel below them.
# every port stub reaches up to its own track, so only the device risers cross the channel.

# a net on both rows rises at one x, reached with different shifts because the pfets sit
# further right

proc ::ota_layout::switch_rows {side} {
    set n_row [list \
        [mos xsn_${side}p nfet_01v8_lvt 2 0.15 1 reset "y1_${side}_n left 2.1" "vg_${side}_p left 2.8" {vss left 1.4}] \
        [mos xsn_${side}n nfet_01v8_lvt 2 0.15 1 reset "y1_${side}_p left 2.8" "vg_${side}_n right -0.3" {vss left 2.1}] \
        [mos xton_${side} nfet_01v8_lvt 2 0.15 1 split_off "t_${side}_p left 2.8" t_${side}_n {vss left 2.1}]]
    set p_row [list \
        [mos xsp_${side}p pfet_01v8_lvt 4 0.35 1 {reset_b left 0.7} "y1_${side}_n left 2.1" "vg_${side}_p left 2.8" vdd] \
        [mos xsp_${side}n pfet_01v8_lvt 4 0.35 1 {reset_b left 0.7} "y1_${side}_p left 2.6" "vg_${side}_n right -0.7" vdd] \
        [mos xtop_${side} pfet_01v8_lvt 4 0.35 1 {split_off_b left 0.7} "t_${side}_p left 2.4" "t_${side}_n right -0.6" vdd]]
    return [list $n_row $p_row]
}

proc ::ota_layout::draw_switch_cell {} {
    variable pins
    variable flip
    variable axis
    variable tracks
    open_cell integrator1_switches
    set pins [dict create]
    set centre 5200
    set width [expr {2 * $centre}]
    set n_bottom 2760
    set p_bottom 4180
    set vdd_bottom 5658

    # own nets of each half low in the channel, the shared controls above them
    set table {reset 10.4 reset_b 11.2 split_off 12.0 split_off_b 12.8}
    foreach side {i q} {
        lappend table y1_${side}_p 4.8 y1_${side}_n 5.6 vg_${side}_p 6.4 vg_${side}_n 7.2 t_${side}_p 8.0 t_${side}_n 8.8
    }
    begin_wiring $table 640 $vdd_bottom

    # the q half mirrors the i half about the centre line
    set axis $centre
    foreach side {i q} {
        set flip [expr {$side eq "q"}]
        set x 400
        foreach net [list y1_${side}_p y1_${side}_n vg_${side}_p vg_${side}_n t_${side}_p t_${side}_n] {
            stub $net $x [expr {[dict get $tracks $net] + 40}]
            incr x 640
        }
        lassign [switch_rows $side] n_row p_row
        place_row 600 $n_bottom 800 $n_row
        place_row 600 $p_bottom 800 $p_row
    }

    # shared controls enter near the centre line
    set flip 0
    foreach net {reset reset_b split_off split_off_b} x [list [expr {$centre - 960}] [expr {$centre - 320}] [expr {$centre + 320}] [expr {$centre + 960}]] {
        stub $net $x [expr {[dict get $tracks $net] + 40}]
    }

    finish_wiring
    rail vss 0 $width 0 640
    rail vdd 0 $width $vdd_bottom [expr {$vdd_bottom + 640}]
    select clear
    return $pins
}

# trim switches of the c1 banks: one group a half under its own column of the capacitor array, the
# vocm switches on the left and the virtual-ground switches on the right. the controls and vocm
# run on tracks below the devices, each bit's plate and the virtual ground on tracks above them.
# the upper nets leave the cell at its top edge on one of their own risers, drawn up to the edge.
# a device's body riser shares its x with its plate riser, the one going down and the other up.

proc ::ota_layout::trim_group {half} {
    set vg vg_[string index $half 0]_[string index $half 1]
    set row {}
    foreach bit {0 1 2 3 4} {
        lappend row [mos xsoff_${half}_b$bit nfet_01v8_lvt 0.42 0.15 1 "trim${bit}_b centre" \
            "b${bit}_$half left" {vocm right} {vss left}]
    }
    # single fingers, because the generator alternates the gate contacts of short fingers
    foreach bit {0 1 2 3 4} w {0.75 1.5 3 6 12} {
        lappend row [mos xson_${half}_b$bit nfet_01v8_lvt $w 0.15 1 "trim$bit centre" \
            "b${bit}_$half left" "$vg right" {vss left}]
    }
    return $row
}

# columns are the x of each half's column in the array, in the order ip qp qn in, and the cell
# is drawn in the array's own coordinates
proc ::ota_layout::draw_trim_cell {columns width} {
    variable pins
    variable flip
    variable tracks
    variable landings
    open_cell integrator1_trim
    set flip 0
    set pins [dict create]
    set halves {ip qp qn in}
    set n_bottom 2760
    set group_left 2760
    set group_right 2460
    set height [row_height [trim_group ip]]

    set table {}
    set level 4.8
    foreach net {vocm trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b} {
        lappend table $net $level
        set level [expr {$level + 0.8}]
    }
    set upper {}
    foreach half $halves {
        set level [expr {($n_bottom + $height) / 200.0 + 1.0}]
        foreach net [list b0_$half b1_$half b2_$half b3_$half b4_$half vg_[string index $half 0]_[string index $half 1]] {
            lappend table $net $level
            lappend upper $net
            set level [expr {$level + 0.8}]
        }
    }
    set top [um $level]
    begin_wiring $table 640 $top

    foreach half $halves column $columns {
        place_row [expr {$column - $group_left}] $n_bottom 100 [trim_group $half]
    }

    # port stubs beyond the first and the last group
    set x [expr {[lindex $columns 0] - $group_left}]
    foreach net {trim4 trim3 trim2 trim1 trim0 vocm} {
        incr x -200
        stub $net $x [expr {[dict get $tracks $net] + 40}]
    }
    set x [expr {[lindex $columns end] + $group_right}]
    foreach net {trim0_b trim1_b trim2_b trim3_b trim4_b} {
        incr x 200
        stub $net $x [expr {[dict get $tracks $net] + 40}]
    }

    finish_wiring
    foreach net $upper {
        set level [dict get $tracks $net]
        set x [tcl::mathfunc::max {*}[dict get $landings [list $net $level]]]
        paint_rect metal3 [expr {$x - 40}] [expr {$level - 40}] [expr {$x + 40}] $top
        dict set pins $net [list [expr {$x / 200.0}] [expr {$top / 200.0}]]
    }
    rail vss 0 $width 0 640
    select clear
    return $pins
}

# amplifier: input pair and tail at the lower left, sinks, cascodes and bias beside them,
# the common-mode sensing at the lower right, pfets in one well above

proc ::ota_layout::draw_amplifier {} {
    variable pins
    variable flip
    open_cell integrator1_ota
    set flip 0
    set pins [dict create]

    set n_bottom 2120
    set n_band [mos_height nfet_01v8 42.56]
    set p_bottom [expr {$n_bottom + $n_band + 600}]
    set p_band [mos_height pfet_01v8 75]
    set vdd_bottom [expr {$p_bottom + $p_band + 240}]

    # metal4 tracks in um, most of them level with a bar of the net. the upper track of outp,
    # outn, ctrl and vbcn serves the pfets and the lower one of sense and refer the cmfb pairs,
    # so that no long riser crosses the stacked nfet columns. the joins run up the free columns
    # right of the tails and right of the cmfb pairs.
    begin_wiring {
        sense {6.4 90.84}
        refer {7.2 91.64}
        vocm 17.01
        tail 22.15
        ctrl {27.01 97.55}
        sinkb 32.45
        sinka 33.25
        outn {37.45 79.93}
        outp {38.25 80.73}
        vbcn {41.11 95.8}
        sb2 48.95
        sa2 49.75
        sa1 50.55
        sb1 51.35
        inn 53.21
        inp 54.01
        ibias 54.81
        vbcp 58.15
        vbp 58.95
        foldb 65.69
        folda 66.49
    } 640 $vdd_bottom {
        outn 61.29
        outp 61.99
        vbcn 62.69
        ctrl 63.39
        sense 84.03
        refer 84.73
    }

    set x 800
    foreach net {inp inn outp outn vocm ibias} {
        stub $net $x 800
        incr x 640
    }

    # input pair (abba) and tail, the pair's drains on the upper bar toward the folding sources
    set right [place_row 600 $n_bottom 600 [list \
        [mos xm1a nfet_01v8_lvt 42 1 2 inp tail folda vss swap] \
        [mos xm2a nfet_01v8_lvt 42 1 2 inn tail foldb vss swap] \
        [mos xm2b nfet_01v8_lvt 42 1 2 inn tail foldb vss swap] \
        [mos xm1b nfet_01v8_lvt 42 1 2 inp tail folda vss swap] \
        [mos xm0 nfet_01v8 42.56 1 5 ibias {vss centre} {tail right -0.7} {vss centre}]]]
    set column [expr {$right + 400}]

    # output sinks, their cascodes and the cmfb tails share one vss column at each left end.
    # the cascode row has a narrower pitch, so its risers are shifted onto those of the sinks.
    set y $n_bottom
    set row [list \
        [mos xm9a nfet_01v8 15 1 1 {ctrl centre} {sinka right -0.5} {vss left} {vss left}] \
        [mos xm10a nfet_01v8 15 1 1 {ctrl centre} {sinkb right -1.0} {vss left} {vss left}] \
        [mos xm10b nfet_01v8 15 1 1 {ctrl centre -0.5} {sinkb right -1.5} {vss left} {vss left}] \
        [mos xm9b nfet_01v8 15 1 1 {ctrl centre -1.0} {sinka right -2.0} {vss left} {vss left}]]
    place_row $column $y 400 $row
    set y [expr {$y + [row_height $row] + 400}]
    set row [list \
        [mos xm7a nfet_01v8 10 0.5 1 {vbcn right} outn sinka {vss left}] \
        [mos xm8a nfet_01v8 10 0.5 1 {vbcn right} outp sinkb {vss left 0.5}] \
        [mos xm8b nfet_01v8 10 0.5 1 {vbcn right} outp sinkb {vss left 1.0}] \
        [mos xm7b nfet_01v8 10 0.5 1 {vbcn right} outn sinka {vss left 1.5}] \
        [mos xmn nfet_01v8 10 1 1 {ctrl right} ctrl {vss centre} {vss centre}]]
    set right [place_row $column $y 400 $row]
    set y [expr {$y + [row_height $row] + 400}]
    place_row $column $y 400 [list \
        [mos xmta1 nfet_01v8 7.6 1 1 {ibias centre} {sa1 centre} {vss left} {vss left}] \
        [mos xmta2 nfet_01v8 7.6 1 1 {ibias centre} {sa2 centre} {vss left} {vss left}] \
        [mos xmtb2 nfet_01v8 7.6 1 1 {ibias centre} {sb2 centre} {vss left} {vss left}] \
        [mos xmtb1 nfet_01v8 7.6 1 1 {ibias centre} {sb1 centre} {vss left} {vss left}]]
    set column [expr {$right + 400}]

    # cmfb pairs, degeneration resistors and the bias branch
    set row [list \
        [mos xma1 nfet_01v8_lvt 5 1 1 {outp right} {sense left} {sa1 centre -0.48} vss] \
        [mos xma2 nfet_01v8_lvt 5 1 1 {vocm centre} {refer centre} sa2 {vss left}] \
        [mos xmb2 nfet_01v8_lvt 5 1 1 {vocm right} refer {sb2 left} {vss left}] \
        [mos xmb1 nfet_01v8_lvt 5 1 1 {outn right} {sense left} {sb1 right -1.0} vss]]
    set right [place_row $column $n_bottom 400 $row]
    set y [expr {$n_bottom + [row_height $row] + 400}]
    set x [place_row $column $y 400 [list \
        [list xrda res 29.2 {sa2 right} sa1] \
        [list xrdb res 29.2 {sb2 left} {sb1 right}]]]
    set row [list \
        [mos xmb nfet_01v8 15.2 1 1 ibias {ibias left} vss vss] \
        [mos xmbn nfet_01v8 15.2 1 1 {ibias centre -0.7} {vbp centre} vss vss]]
    set x [expr {$x + 400}]
    set right [expr {max($right, [place_row $x $y 400 $row])}]
    set y [expr {$y + [row_height $row] + 400}]
    place_row $x $y 400 [list \
        [mos xmpn nfet_01v8 7.6 1 1 ibias {vbcp centre 0.7} vss vss] \
        [mos xmcn nfet_01v8 0.83 1 1 vbcn {vbcn left} vss vss]]

    # folding sources (abba), drains on the lower bar
    set column [expr {[place_row 600 $p_bottom 600 [list \
        [mos xm3a pfet_01v8 75 1 2 vbp vdd folda vdd swap] \
        [mos xm4a pfet_01v8 75 1 2 vbp vdd foldb vdd swap] \
        [mos xm4b pfet_01v8 75 1 2 vbp vdd foldb vdd swap] \
        [mos xm3b pfet_01v8 75 1 2 vbp vdd folda vdd swap]]] + 600}]

    # cascodes (abba) and the bias diode
    set row [list \
        [mos xm5a pfet_01v8 28.5 0.5 2 vbcp folda {outn centre} {vdd centre}] \
        [mos xm6a pfet_01v8 28.5 0.5 2 vbcp foldb {outp centre} {vdd centre}] \
        [mos xm6b pfet_01v8 28.5 0.5 2 vbcp foldb {outp centre} {vdd centre}] \
        [mos xm5b pfet_01v8 28.5 0.5 2 vbcp folda {outn centre} {vdd centre}]]
    set x [place_row $column $p_bottom 600 $row]
    set p_right [place_row [expr {$x + 400}] $p_bottom 400 [list \
        [mos xmbp pfet_01v8 30 1 1 {vbp right} vbp {vdd left} {vdd left}]]]

    # cmfb loads and the cascode bias
    set y [expr {$p_bottom + [row_height $row] + 400}]
    set x [place_row $column $y 400 [list \
        [mos xmd2 pfet_01v8_lvt 22 1 2 refer vdd {refer left} vdd swap] \
        [mos xmd1 pfet_01v8_lvt 22 1 2 sense vdd {sense left} vdd swap] \
        [mos xmm pfet_01v8_lvt 22 1 2 sense vdd ctrl vdd swap] \
        [mos xmcp pfet_01v8 15 1 1 {vbp left 0.7} vbcn vdd vdd] \
        [mos xmpp pfet_01v8 1.2 0.5 1 {vbcp centre} {vbcp centre} vdd vdd]]]
    set p_right [expr {max($p_right, $x)}]

    paint_rect nwell 600 $p_bottom $p_right [expr {$p_bottom + $p_band}]
    finish_wiring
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

proc draw_trim_switches {columns width} {
    return [::ota_layout::draw_trim_cell $columns $width]
}

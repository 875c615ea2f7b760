# first complex integrator: amplifiers and capacitor array above a channel, resistor array and
# switches below it. run by magic in batch from build/layout, writes integrator1.gds there.

set here [file dirname [file normalize [info script]]]
source [file join $here passives.tcl]
source [file join $here ota.tcl]

namespace eval top {
    # channel: via stacks of the lower row's pins, then one metal3 track a net
    variable stack_zone 4.0
    variable track_pitch 1.6
    variable track_half 0.3
    variable margin 3.0
    variable gap 6.0
    variable ports {vin_i_p vin_i_n vin_q_p vin_q_n dac_i_p dac_i_n dac_q_p dac_q_n vg_i_p vg_i_n vg_q_p vg_q_n
        y1_i_p y1_i_n y1_q_p y1_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset reset_b split_off split_off_b
        trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b vocm ibias_i ibias_q vdd vss}
}

proc top::um {value} {
    return [expr {round($value * 200)}]
}

proc top::rect {layer x0 y0 x1 y1} {
    box [top::um $x0]i [top::um $y0]i [top::um $x1]i [top::um $y1]i
    paint $layer
}

# contact with square metal pads on both sides, all in um
proc top::via {type lower upper x y} {
    top::rect $lower [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    top::rect $upper [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    top::rect $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# bounding box of a drawn cell in um
proc top::extent {cell} {
    load $cell -silent
    select top cell
    set values {}
    foreach value [box values] {
        lappend values [expr {$value / 200.0}]
    }
    return $values
}

# places a cell with the lower left corner of its box at (x, y), mirrored left to right, upside
# down or neither, and returns its pins moved to the top cell
proc top::place {cell name pins x y {orient ""}} {
    lassign [top::extent $cell] llx lly urx ury
    load integrator1 -silent
    box [top::um $x]i [top::um $y]i [top::um $x]i [top::um $y]i
    if {$orient eq ""} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
    identify $name
    set moved [dict create]
    dict for {pin point} $pins {
        lassign $point px py
        set gx [expr {$orient eq "h" ? $x + $urx - $px : $x + $px - $llx}]
        set gy [expr {$orient eq "v" ? $y + $ury - $py : $y + $py - $lly}]
        dict set moved $pin [list $gx $gy]
    }
    return $moved
}

# ports numbered in the schematic's order, which the extracted netlist keeps
proc top::pin {name layer x0 y0 x1 y1} {
    variable ports
    box [top::um $x0]i [top::um $y0]i [top::um $x1]i [top::um $y1]i
    label $name FreeSans 100 0 0 0 center $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# one metal3 track a net across the channel, from the block's left edge, where the port is
# labelled, to its last pin, with a grounded track on either side. upper pins come down in
# metal2, lower pins come up in metal4 from a via stack below the tracks.
proc top::route {nets internal upper lower bottom top left shield} {
    variable stack_zone
    variable track_pitch
    variable track_half
    set y [expr {$bottom + $stack_zone + 1.0}]
    foreach net $nets {
        top::shield $y {*}$shield
        set y [expr {$y + $track_pitch}]
        set ends {}
        foreach {side points} [list upper [dict get $upper $net] lower [dict get $lower $net]] {
            foreach point $points {
                lappend ends [lindex $point 0]
            }
        }
        set right [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
        if {$net in $internal} {
            set start [expr {[tcl::mathfunc::min {*}$ends] - 0.3}]
        } else {
            set start $left
            top::pin $net metal3 $left [expr {$y - $track_half}] [expr {$left + 0.6}] [expr {$y + $track_half}]
        }
        top::rect metal3 $start [expr {$y - $track_half}] $right [expr {$y + $track_half}]
        foreach point [dict get $upper $net] {
            set x [lindex $point 0]
            top::rect metal2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] $top
            top::via via2 metal2 metal3 $x $y
        }
        foreach point [dict get $lower $net] {
            set x [lindex $point 0]
            set stack [expr {$bottom + 1.0}]
            top::rect metal2 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$stack + 0.3}]
            top::via via2 metal2 metal3 $x $stack
            top::via via3 metal3 metal4 $x $stack
            top::rect metal4 [expr {$x - 0.3}] [expr {$stack - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            top::via via3 metal3 metal4 $x $y
        }
        set y [expr {$y + $track_pitch}]
    }
    top::shield $y {*}$shield
    return $y
}

# grounded metal3 track between two nets of the channel, from the vss spine on the left to the
# one on the right
proc top::shield {y left_spine right_spine} {
    variable track_half
    set y0 [expr {$y - $track_half}]
    set y1 [expr {$y + $track_half}]
    top::rect metal3 [lindex $left_spine 0] $y0 [lindex $right_spine 1] $y1
    foreach spine [list $left_spine $right_spine] {
        set centre [expr {([lindex $spine 0] + [lindex $spine 1]) / 2.0}]
        top::rect via3 [expr {$centre - 0.2}] [expr {$y - 0.2}] [expr {$centre + 0.2}] [expr {$y + 0.2}]
    }
}

# pins of a placed cell on the channel, by the integrator's net names
proc top::collect {store pins names} {
    dict for {pin net} $names {
        if {[dict exists $pins $pin]} {
            dict lappend store $net [dict get $pins $pin]
        }
    }
    return $store
}

# power: a vss and a vdd spine of metal4 on either side; every cell's metal3 rail runs out to its
# spine and lands on it through a column of via3
proc top::spine {x0 x1 y0 y1} {
    top::rect metal4 $x0 $y0 $x1 $y1
}

proc top::rail_to {x_from x_to y0 y1 spine_x0 spine_x1} {
    top::rect metal3 [expr {min($x_from, $x_to)}] $y0 [expr {max($x_from, $x_to)}] $y1
    set centre [expr {($spine_x0 + $spine_x1) / 2.0}]
    for {set y [expr {$y0 + 0.5}]} {$y + 0.5 <= $y1} {set y [expr {$y + 1.0}]} {
        top::rect via3 [expr {$centre - 0.2}] $y [expr {$centre + 0.2}] [expr {$y + 0.4}]
    }
}

proc integrator1 {} {
    variable top::stack_zone
    variable top::track_pitch
    variable top::margin
    variable top::gap

    # blocks
    set ota_pins [draw_ota]
    set switch_pins [draw_switches]
    set resistor_pins [draw_resistors]
    set capacitor_pins [draw_capacitors]
    passives::new_cell integrator1

    set ota_nets_i {inp vg_i_p inn vg_i_n outp y1_i_p outn y1_i_n vocm vocm ibias ibias_i}
    set ota_nets_q {inp vg_q_p inn vg_q_n outp y1_q_p outn y1_q_n vocm vocm ibias ibias_q}
    set nets {vin_i_p vin_i_n vin_q_p vin_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n
              t_i_p t_i_n t_q_p t_q_n vg_i_p vg_i_n vg_q_p vg_q_n y1_i_p y1_i_n y1_q_p y1_q_n
              vocm ibias_i ibias_q reset reset_b split_off split_off_b
              trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b}
    set same {}
    foreach net $nets {
        lappend same $net $net
    }

    lassign [top::extent integrator1_ota] ota_llx ota_lly ota_urx ota_ury
    lassign [top::extent integrator1_capacitors] cap_llx cap_lly cap_urx cap_ury
    lassign [top::extent integrator1_resistors] res_llx res_lly res_urx res_ury
    lassign [top::extent integrator1_switches] sw_llx sw_lly sw_urx sw_ury
    set ota_width [expr {$ota_urx - $ota_llx}]
    set cap_width [expr {$cap_urx - $cap_llx}]
    set res_width [expr {$res_urx - $res_llx}]
    set res_height [expr {$res_ury - $res_lly}]
    set sw_height [expr {$sw_ury - $sw_lly}]

    # columns: spines, channel's left end, amplifier i, capacitors, amplifier q, spines
    set left 12.0
    set cap_x [expr {$left + $ota_width + $gap}]
    set ota_q_x [expr {$cap_x + $cap_width + $gap}]
    set right [expr {$ota_q_x + $ota_width}]
    set centre [expr {$cap_x + $cap_width / 2.0}]
    set res_x [expr {$centre - $res_width / 2.0}]
    set sw_x [expr {$res_x + $res_width + 2 * $gap}]

    # rows: resistors and switches, channel, amplifiers and capacitors
    set channel_bottom $res_height
    set channel_top [expr {$channel_bottom + $stack_zone + 1.0 + (2 * [llength $nets] + 1) * $track_pitch + $margin}]

    set res_pins [top::place integrator1_resistors resistors $resistor_pins $res_x 0]
    set sw_pins [top::place integrator1_switches switches $switch_pins $sw_x [expr {$channel_bottom - $sw_height}] v]
    set ota_i_pins [top::place integrator1_ota ota_i $ota_pins $left $channel_top]
    set cap_pins [top::place integrator1_capacitors capacitors $capacitor_pins $cap_x $channel_top]
    set ota_q_pins [top::place integrator1_ota ota_q $ota_pins $ota_q_x $channel_top h]

    # channel
    set upper [top::collect {} $ota_i_pins $ota_nets_i]
    set upper [top::collect $upper $ota_q_pins $ota_nets_q]
    set upper [top::collect $upper $cap_pins $same]
    set lower [top::collect {} $res_pins $same]
    set lower [top::collect $lower $sw_pins $same]
    foreach net $nets {
        foreach side {upper lower} {
            if {![dict exists [set $side] $net]} {
                dict set $side $net {}
            }
        }
    }
    set vss_left {0 3}
    set vdd_left {5 8}
    set vdd_right [list [expr {$right + 4}] [expr {$right + 7}]]
    set vss_right [list [expr {$right + 9}] [expr {$right + 12}]]
    top::route $nets {t_i_p t_i_n t_q_p t_q_n} $upper $lower $channel_bottom $channel_top $left [list $vss_left $vss_right]

    # power
    set top_edge [expr {$channel_top + max($ota_ury - $ota_lly, $cap_ury - $cap_lly)}]
    set ring_top [expr {$top_edge + 6}]
    foreach spine [list $vss_left $vdd_left $vdd_right $vss_right] {
        top::spine {*}$spine 0 $ring_top
    }

    # rails of each block, centres from its pin list
    foreach {pins cell_x orient spine_vss spine_vdd toward} [list \
        $ota_i_pins $left "" $vss_left $vdd_left left \
        $ota_q_pins $ota_q_x h $vss_right $vdd_right right] {
        foreach net {vss vdd} spine [list $spine_vss $spine_vdd] {
            set y [lindex [dict get $pins $net] 1]
            set edge [expr {$toward eq "left" ? $left : $right}]
            set far [expr {$toward eq "left" ? [lindex $spine 0] : [lindex $spine 1]}]
            top::rail_to $edge $far [expr {$y - 1.6}] [expr {$y + 1.6}] {*}$spine
        }
    }
    set sw_right [expr {$sw_x + $sw_urx - $sw_llx}]
    foreach net {vss vdd} spine [list $vss_right $vdd_right] {
        set y [lindex [dict get $sw_pins $net] 1]
        top::rail_to $sw_right [lindex $spine 1] [expr {$y - 1.6}] [expr {$y + 1.6}] {*}$spine
    }
    # lower vss rail of the capacitor cell, joined to the amplifiers'
    set y [expr {$channel_top + 1.6}]
    top::rect metal3 [expr {$left + $ota_width}] [expr {$y - 1.6}] $cap_x [expr {$y + 1.6}]
    top::rect metal3 [expr {$cap_x + $cap_width}] [expr {$y - 1.6}] $ota_q_x [expr {$y + 1.6}]
    set y [lindex [dict get $res_pins vss] 1]
    top::rail_to $res_x [lindex $vss_left 0] [expr {$y - 1.7}] [expr {$y + 1.7}] {*}$vss_left
    set y [lindex [dict get $cap_pins vss] 1]
    top::rail_to $cap_x [lindex $vss_left 0] [expr {$y - 2.0}] [expr {$y + 2.0}] {*}$vss_left
    top::rail_to [expr {$cap_x + $cap_width}] [lindex $vss_right 1] [expr {$y - 2.0}] [expr {$y + 2.0}] {*}$vss_right
    top::rail_to [lindex $vdd_left 0] [lindex $vdd_right 1] [expr {$top_edge + 2}] [expr {$top_edge + 5}] {*}$vdd_left
    top::rail_to [lindex $vdd_left 0] [lindex $vdd_right 1] [expr {$top_edge + 2}] [expr {$top_edge + 5}] {*}$vdd_right
    top::pin vss metal4 [lindex $vss_left 0] [expr {$ring_top - 3}] [lindex $vss_left 1] $ring_top
    top::pin vdd metal4 [lindex $vdd_left 0] [expr {$ring_top - 3}] [lindex $vdd_left 1] $ring_top
}

if {[catch {
    integrator1
    load integrator1
    select top cell
    writeall force
    gds write integrator1.gds
} problem]} {
    puts stderr "layout failed: $problem"
    exit 1
}
quit -noprompt

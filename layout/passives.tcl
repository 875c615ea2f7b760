namespace eval passives {}

# boxes are in internal units of 0.005 um (snap internal, magscale 1 2)
proc passives::rect {layer x0 y0 x1 y1} {
    box ${x0}i ${y0}i ${x1}i ${y1}i
    paint $layer
}

# contact cut area of half size half, metal pads of half size pad
proc passives::via {type lower upper cx cy half pad} {
    passives::rect $lower [expr {$cx - $pad}] [expr {$cy - $pad}] [expr {$cx + $pad}] [expr {$cy + $pad}]
    passives::rect $upper [expr {$cx - $pad}] [expr {$cy - $pad}] [expr {$cx + $pad}] [expr {$cy + $pad}]
    passives::rect $type [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

proc passives::via1 {cx cy} {passives::via via1 metal1 metal2 $cx $cy 26 40}
proc passives::via2 {cx cy} {passives::via via2 metal2 metal3 $cx $cy 40 60}
proc passives::via3 {cx cy} {passives::via via3 metal3 metal4 $cx $cy 40 60}

proc passives::new_cell {name} {
    drc off
    snap internal
    load $name -silent
    select top cell
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
}

proc passives::label_pin {name layer x0 y0 x1 y1 index} {
    box ${x0}i ${y0}i ${x1}i ${y1}i
    label $name FreeSans 100 0 0 0 center $layer
    port make $index
}

proc passives::um {value} {
    return [expr {$value / 200.0}]
}

# substrate tap strip along a box, psd with licon, li, mcon and metal1
# contacts stop short of the ends, because crossing strips would merge them into odd shapes
proc passives::tap_strip {x0 y0 x1 y1} {
    passives::rect psd $x0 $y0 $x1 $y1
    set horizontal [expr {($x1 - $x0) > ($y1 - $y0)}]
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    if {$horizontal} {
        passives::rect li $x0 [expr {$cy - 41}] $x1 [expr {$cy + 41}]
        passives::rect metal1 $x0 [expr {$cy - 41}] $x1 [expr {$cy + 41}]
        passives::rect psc [expr {$x0 + 200}] [expr {$cy - 17}] [expr {$x1 - 200}] [expr {$cy + 17}]
        passives::rect mcon [expr {$x0 + 200}] [expr {$cy - 17}] [expr {$x1 - 200}] [expr {$cy + 17}]
    } else {
        passives::rect li [expr {$cx - 41}] $y0 [expr {$cx + 41}] $y1
        passives::rect metal1 [expr {$cx - 41}] $y0 [expr {$cx + 41}] $y1
        passives::rect psc [expr {$cx - 17}] [expr {$y0 + 200}] [expr {$cx + 17}] [expr {$y1 - 200}]
        passives::rect mcon [expr {$cx - 17}] [expr {$y0 + 200}] [expr {$cx + 17}] [expr {$y1 - 200}]
    }
}

proc draw_resistors {} {
    set cell integrator1_resistors
    passives::new_cell $cell

    # resistor ends, first and second terminal
    set ends {
        rin_ip {vin_i_p vg_i_p}   rin_in {vin_i_n vg_i_n}
        rin_qp {vin_q_p vg_q_p}   rin_qn {vin_q_n vg_q_n}
        rdac_ip {dac_i_p vg_i_n}  rdac_in {dac_i_n vg_i_p}
        rdac_qp {dac_q_p vg_q_n}  rdac_qn {dac_q_n vg_q_p}
        rc_ip {y1_q_p vg_i_n}     rc_in {y1_q_n vg_i_p}
        rc_qp {y1_i_p vg_q_p}     rc_qn {y1_i_n vg_q_n}
        rt_ip1 {y2_i_n t_i_p}     rt_ip2 {t_i_p vg_i_p}
        rt_in1 {y2_i_p t_i_n}     rt_in2 {t_i_n vg_i_n}
        rt_qp1 {y2_q_n t_q_p}     rt_qp2 {t_q_p vg_q_p}
        rt_qn1 {y2_q_p t_q_n}     rt_qn2 {t_q_n vg_q_n}
        rt_i {t_i_p t_i_n}        rt_q {t_q_p t_q_n}
    }

    # segment length, blocks and resistors of each kind
    # a block holds two segments of every resistor in the order ab..ba, so every resistor has its
    # centroid in the middle of its kind. each extra pair of heads costs 0.987 um of body, which
    # keeps the resistance of the schematic's single device.
    # the shunts stay single segments, because LVS adds segment lengths and two segments of the
    # right resistance would come out 2 % short of the schematic's l.
    set kinds {
        {165.96 1 {rin_ip rin_qp rin_in rin_qn rdac_ip rdac_qp rdac_in rdac_qn}}
        {161.22 5 {rc_ip rc_qp rc_in rc_qn}}
        {179.93 2 {rt_ip1 rt_qp1 rt_in1 rt_qn1 rt_ip2 rt_qp2 rt_in2 rt_qn2}}
        {48.26 0 {rt_i rt_q}}
    }

    set pins {
        vin_i_p vin_i_n vin_q_p vin_q_n dac_i_p dac_i_n dac_q_p dac_q_n
        y1_i_p y1_i_n y1_q_p y1_q_n y2_i_p y2_i_n y2_q_p y2_q_n
        vg_i_p vg_i_n vg_q_p vg_q_n t_i_p t_i_n t_q_p t_q_n
    }

    # generator geometry: segments 70 wide at a pitch of 166, head metal 50 wide, via spot 216 in
    set pitch 166
    set half 35
    set head 216
    set ring 120
    set gap 400
    set track 120
    set rail 680

    # place the segment rows, tops aligned
    set tallest 0
    foreach kind $kinds {
        set length [lindex $kind 0]
        set tallest [expr {max($tallest, round($length * 200) + 832)}]
    }
    set lowest [expr {$rail + $gap + 160 + 7 * $track + 100}]
    set top [expr {$lowest + $tallest}]
    set ring_y [expr {$top + 1400}]

    set x [expr {$ring + $gap}]
    set groups {}
    set index 0
    foreach kind $kinds {
        lassign $kind length blocks names
        set letters [llength $names]
        set columns [expr {max(2 * $blocks, 1) * $letters + 2}]
        set instance rows_$index
        box ${x}i 0i ${x}i 0i
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $instance w 0.35 l $length nx $columns guard 0
        select cell $instance
        lassign [box values] llx lly urx ury
        move n [expr {$top - $ury}]i
        select cell $instance
        lassign [box values] llx lly urx ury
        select clear
        lappend groups [list $llx $lly $urx $ury $letters $blocks $names $columns]
        set x [expr {$urx + $gap}]
        incr index
    }
    set right $x
    set width [expr {$right + $ring}]

    # series joints, ends and dummies
    set risers {}
    foreach group $groups {
        lassign $group llx lly urx ury letters blocks names columns
        set bottom $lly
        set count [expr {2 * $letters}]

        # single segments, the far end brought up beside the row
        if {$blocks == 0} {
            for {set j 0} {$j < $letters} {incr j} {
                lassign [dict get $ends [lindex $names $j]] first second
                set xc [expr {$llx + $half + $pitch * ($j + 1)}]
                if {2 * $j < $letters} {
                    set xs [expr {$llx + $half - 200}]
                } else {
                    set xs [expr {$llx + $half + $pitch * ($columns - 1) + 200}]
                }
                passives::via1 $xc [expr {$top - $head}]
                passives::via1 $xc [expr {$bottom + $head}]
                passives::rect metal2 [expr {min($xc, $xs) - 30}] [expr {$bottom + 186}] [expr {max($xc, $xs) + 30}] [expr {$bottom + 246}]
                lappend risers [list $first $xc [expr {$top - $head}]]
                lappend risers [list $second $xs [expr {$bottom + $head}]]
            }
        }

        for {set j 0} {$blocks > 0 && $j < $letters} {incr j} {
            set name [lindex $names $j]
            set chain {}
            for {set k 0} {$k < $blocks} {incr k} {
                lappend chain [expr {$count * $k + $j}] [expr {$count * $k + $count - 1 - $j}]
            }
            for {set s 0} {$s < [llength $chain] - 1} {incr s} {
                set xa [expr {$llx + $half + $pitch * ([lindex $chain $s] + 1)}]
                set xb [expr {$llx + $half + $pitch * ([lindex $chain [expr {$s + 1}]] + 1)}]
                if {$s % 2 == 0} {
                    set level [expr {$letters - 1 - $j}]
                    set y1 [expr {$bottom - 100 - $track * $level}]
                    set y0 [expr {$y1 - 60}]
                    passives::rect metal1 [expr {$xa - 25}] $y0 [expr {$xa + 25}] [expr {$bottom + 50}]
                    passives::rect metal1 [expr {$xb - 25}] $y0 [expr {$xb + 25}] [expr {$bottom + 50}]
                    passives::rect metal1 [expr {$xa - 25}] $y0 [expr {$xb + 25}] $y1
                } else {
                    set y0 [expr {$top + 100 + $track * $j}]
                    set y1 [expr {$y0 + 60}]
                    passives::rect metal1 [expr {$xa - 25}] [expr {$top - 50}] [expr {$xa + 25}] $y1
                    passives::rect metal1 [expr {$xb - 25}] [expr {$top - 50}] [expr {$xb + 25}] $y1
                    passives::rect metal1 [expr {$xa - 25}] $y0 [expr {$xb + 25}] $y1
                }
            }
            lassign [dict get $ends $name] first second
            foreach net [list $first $second] position [list [lindex $chain 0] [lindex $chain end]] {
                set xr [expr {$llx + $half + $pitch * ($position + 1)}]
                passives::via1 $xr [expr {$top - $head}]
                lappend risers [list $net $xr [expr {$top - $head}]]
            }
        }
        foreach column [list 0 [expr {$columns - 1}]] {
            set xd [expr {$llx + $half + $pitch * $column}]
            passives::rect metal1 [expr {$xd - 25}] [expr {$rail - 50}] [expr {$xd + 25}] [expr {$bottom + 50}]
            passives::rect metal1 [expr {$xd - 25}] [expr {$top - 50}] [expr {$xd + 25}] [expr {$ring_y + $ring / 2}]
        }
    }

    # substrate ring and vss rail
    set ring_top [expr {$ring_y + $ring}]
    passives::tap_strip 0 [expr {$rail / 2 - $ring / 2}] $width [expr {$rail / 2 + $ring / 2}]
    passives::tap_strip 0 $ring_y $width $ring_top
    passives::tap_strip 0 [expr {$rail / 2 - $ring / 2}] $ring $ring_top
    passives::tap_strip $right [expr {$rail / 2 - $ring / 2}] $width $ring_top
    passives::rect metal1 0 0 $width $rail
    passives::rect metal2 0 0 $width $rail
    passives::rect metal3 0 0 $width $rail
    passives::rect via1 200 60 [expr {$width - 200}] 240
    passives::rect via1 200 440 [expr {$width - 200}] [expr {$rail - 60}]
    passives::rect via2 200 80 [expr {$width - 200}] [expr {$rail - 80}]

    # one metal3 bus a net, then metal4 up to the pin stubs
    set bus0 [expr {$ring_top + $gap}]
    set pin_pitch 700
    set pin_x0 [expr {($width - $pin_pitch * ([llength $pins] - 1)) / 2}]
    set pin_y [expr {$bus0 + 240 * [llength $pins] + 400}]
    set edge [expr {$pin_y + 1000}]
    set result [dict create]
    set index 1
    foreach net $pins {
        set bus [expr {$bus0 + 240 * ($index - 1)}]
        set bus_y [expr {$bus + 60}]
        set xp [expr {$pin_x0 + $pin_pitch * ($index - 1)}]
        set xs [list $xp]
        foreach riser $risers {
            lassign $riser riser_net xr yr
            if {$riser_net ne $net} continue
            lappend xs $xr
            passives::rect metal2 [expr {$xr - 30}] $yr [expr {$xr + 30}] $bus_y
            passives::via2 $xr $bus_y
        }
        passives::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 60}] $bus [expr {[tcl::mathfunc::max {*}$xs] + 60}] [expr {$bus + 120}]
        passives::via3 $xp $bus_y
        passives::rect metal4 [expr {$xp - 40}] $bus_y [expr {$xp + 40}] [expr {$pin_y + 60}]
        passives::via3 $xp [expr {$pin_y + 60}]
        passives::rect metal3 [expr {$xp - 60}] $pin_y [expr {$xp + 60}] [expr {$pin_y + 300}]
        passives::via2 $xp [expr {$pin_y + 240}]
        passives::rect metal2 [expr {$xp - 50}] [expr {$pin_y + 180}] [expr {$xp + 50}] $edge
        passives::label_pin $net metal2 [expr {$xp - 50}] [expr {$edge - 200}] [expr {$xp + 50}] $edge $index
        dict set result $net [list [passives::um $xp] [passives::um $edge]]
        incr index
    }
    passives::label_pin vss metal3 0 0 $width $rail $index
    dict set result vss [list [passives::um [expr {$width / 2}]] [passives::um [expr {$rail / 2}]]]

    select top cell
    return $result
}

# one capacitor unit of the given size as a cell of its own
proc passives::mim_cell {w l} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim_unit w $w l $l nx 1 ny 1
    set cell [instance list celldef mim_unit]
    select cell mim_unit
    delete
    return $cell
}

# a unit with the lower left corner of its box at (x, y), its bottom plate led left into the slot
# low in metal3 and its top plate high in metal4
proc passives::unit {cell height x y slot} {
    box values $x $y $x $y
    getcell $cell
    passives::rect metal3 [expr {$slot - 40}] [expr {$y + 300}] [expr {$x + 20}] [expr {$y + 380}]
    passives::rect metal4 [expr {$slot - 40}] [expr {$y + $height - 380}] [expr {$x + 160}] [expr {$y + $height - 300}]
}

proc draw_capacitors {} {
    set cell integrator1_capacitors

    # nets of each half: c1's top plates (the fixed part on the virtual ground, each bit on its own
    # plate node), c1's bottom plate and the compensation capacitor's top plate
    set halves {ip qp qn in}
    set nets [dict create]
    foreach half $halves {
        lassign [split $half ""] path side
        set other [expr {$side eq "p" ? "n" : "p"}]
        dict set nets $half [dict create fixed vg_${path}_$side b0 b0_$half b1 b1_$half b2 b2_$half \
            b3 b3_$half b4 b4_$half y1 y1_${path}_$other cc y1_${path}_$side]
    }

    # c1 rows between the dummy rows, from the bottom: the fixed part in a latin square, bit 4 in
    # the rows around it and bit 3 in the middle, so that every half's fixed part and bit 4, and
    # every path's bit 3, have their centroid at the array's centre. each half has its three
    # small bits in its own column below the array.
    set array {
        {b4 {ip qp qn in}}
        {fixed {ip qp in qn}}
        {fixed {in qn ip qp}}
        {b3 {ip qp qn in}}
        {fixed {qp ip qn in}}
        {fixed {qn in qp ip}}
        {b4 {in qn qp ip}}
    }
    set cc_square {{ip qp qn in} {in qn qp ip} {qp ip in qn} {qn in ip qp}}

    # unit sides in um, as in the schematic, bit 4 in two squares of 8 units
    set sides {fixed 8.91 b4 8.74 b3 8.82 b2 6.19 b1 4.32 b0 3.00}
    set cc_side 9.20
    set cc_length 26.02

    set unit_width 2212
    set row_height 1920
    set cc_height [expr {round($cc_length * 200) + 80}]
    set row_gap 300
    set column_pitch 5600
    set slot_pitch 180
    set bus_pitch 260
    set pin_pitch 500
    set rail 800

    # columns of dummies, the four halves and dummies, with the i path's pins on the left and the
    # q path's on the right
    set columns {2300}
    for {set c 1} {$c < 5} {incr c} {
        lappend columns [expr {[lindex $columns 0] + $c * $column_pitch}]
    }
    lappend columns [expr {[lindex $columns 4] + $unit_width + 400}]
    set width [expr {[lindex $columns 5] + $unit_width + 2300}]

    set trim_pins [draw_trim_switches [lrange $columns 1 4] $width]
    set trim_top 0
    dict for {net point} $trim_pins {
        set trim_top [expr {max($trim_top, round([lindex $point 1] * 200))}]
    }
    passives::new_cell $cell
    box values 0 0 0 0
    getcell integrator1_trim

    # metal1 buses from the bottom: the bit plates (bits 0 to 3 share levels, each half under its
    # own column), the virtual grounds, then the outputs, so that every metal3 lead ends above the
    # metal3 pads of the metal4 leads in its slot. a grounded bus runs between the i and q nets of
    # each kind, and between the virtual grounds and the outputs.
    set levels [dict create]
    foreach bit {0 1 2 3} {
        foreach half $halves {
            dict set levels b${bit}_$half $bit
        }
    }
    set level 4
    set shields {}
    foreach net {b4_ip b4_in - b4_qp b4_qn - vg_i_p vg_i_n - vg_q_p vg_q_n - y1_i_p y1_i_n - y1_q_p y1_q_n} {
        if {$net eq "-"} {
            lappend shields $level
        } else {
            dict set levels $net $level
        }
        incr level
    }
    set bus0 [expr {$trim_top + 300}]

    # rows
    set y [expr {$bus0 + $bus_pitch * $level + 400}]
    set small_y {}
    foreach bit {b0 b1 b2} {
        lappend small_y $y
        set y [expr {$y + round([dict get $sides $bit] * 200) + 80 + $row_gap}]
    }
    set dummy_y $y
    set row_y {}
    for {set r 0} {$r < 9} {incr r} {
        lappend row_y [expr {$dummy_y + $r * ($row_height + $row_gap)}]
    }
    set sheet_y [lindex $row_y 8]
    set cc_y {}
    for {set q 0} {$q < 4} {incr q} {
        lappend cc_y [expr {$sheet_y + $row_height + $row_gap + $q * ($cc_height + $row_gap)}]
    }
    set rail_y [expr {[lindex $cc_y 3] + $cc_height + $row_gap}]
    set top [expr {$rail_y + $rail}]

    set cells [dict create]
    dict for {kind side} $sides {
        dict set cells $kind [passives::mim_cell $side $side]
    }
    set cc_cell [passives::mim_cell $cc_side $cc_length]

    # units and their leads. lower units take the inner slots, so no lead crosses another wire,
    # and the slots keep 1.6 um from the plates, because capm.11 wants 1.34 um between a plate and
    # any other metal3.
    set wires {}
    foreach half $halves x [lrange $columns 1 4] {
        foreach bit {b0 b1 b2} y $small_y slot_index {0 1 2} {
            set height [expr {round([dict get $sides $bit] * 200) + 80}]
            set slot [expr {$x - 320 - $slot_pitch * $slot_index}]
            passives::unit [dict get $cells $bit] $height $x $y $slot
            lappend wires [list metal3 [dict get $nets $half y1] $slot [expr {$y + 380}]]
            lappend wires [list metal4 [dict get $nets $half $bit] $slot [expr {$y + $height - 300}]]
        }
    }
    for {set c 0} {$c < 6} {incr c} {
        set x [lindex $columns $c]
        for {set r 0} {$r < 9} {incr r} {
            set y [lindex $row_y $r]
            if {$c == 0 || $c == 5 || $r == 0 || $r == 8} {
                # dummy, top plate tied to the contact strip of its own bottom plate
                box values $x $y $x $y
                getcell [dict get $cells fixed]
                set edge [expr {$x + round([dict get $sides fixed] * 200)}]
                passives::rect metal4 [expr {$edge - 36}] [expr {$y + 860}] [expr {$edge + 324}] [expr {$y + 1060}]
                continue
            }
            lassign [lindex $array [expr {$r - 1}]] kind order
            set half [lindex $order [expr {$c - 1}]]
            set height [expr {round([dict get $sides $kind] * 200) + 80}]
            set slot [expr {$x - 320 - $slot_pitch * ($r + 2)}]
            passives::unit [dict get $cells $kind] $height $x $y $slot
            lappend wires [list metal3 [dict get $nets $half y1] $slot [expr {$y + 380}]]
            lappend wires [list metal4 [dict get $nets $half $kind] $slot [expr {$y + $height - 300}]]
        }
        if {$c == 0 || $c == 5} continue
        for {set q 0} {$q < 4} {incr q} {
            set y [lindex $cc_y $q]
            box values $x $y $x $y
            getcell $cc_cell
            set half [lindex $cc_square $q [expr {$c - 1}]]
            set slot [expr {$x - 320 - $slot_pitch * ($q + 10)}]
            passives::rect metal4 [expr {$slot - 40}] [expr {$y + $cc_height - 380}] [expr {$x + 160}] [expr {$y + $cc_height - 300}]
            lappend wires [list metal4 [dict get $nets $half cc] $slot [expr {$y + $cc_height - 300}]]
        }
    }

    # vss: dummy ring, compensation bottom plates, rail and substrate tap
    foreach c {0 5} {
        set x [lindex $columns $c]
        passives::rect metal3 $x $dummy_y [expr {$x + $unit_width}] $sheet_y
    }
    passives::rect metal3 [lindex $columns 0] $sheet_y [expr {[lindex $columns 5] + $unit_width}] $top
    set strap [expr {$dummy_y + $row_height / 2}]
    passives::rect metal2 [lindex $columns 0] [expr {$strap - 60}] [expr {[lindex $columns 5] + $unit_width}] [expr {$strap + 60}]
    foreach x $columns {
        passives::via2 [expr {$x + 1990}] $strap
    }
    passives::tap_strip 0 [expr {$rail_y + $rail / 2 - 60}] $width [expr {$rail_y + $rail / 2 + 60}]
    passives::rect metal1 0 $rail_y $width $top
    passives::rect metal2 0 $rail_y $width $top
    passives::rect metal3 0 $rail_y $width $top
    passives::rect via1 200 [expr {$rail_y + 60}] [expr {$width - 200}] [expr {$rail_y + 280}]
    passives::rect via1 200 [expr {$top - 280}] [expr {$width - 200}] [expr {$top - 60}]
    passives::rect via2 200 [expr {$rail_y + 80}] [expr {$width - 200}] [expr {$top - 80}]

    # what reaches the buses from below: the pins in metal2 from the bottom edge, and the trim
    # cell's upper nets in metal3 from its top edge
    set below {}
    foreach net {vg_i_p vg_i_n y1_i_p y1_i_n} index {0 1 2 3} {
        lappend below [list metal2 $net [expr {300 + $pin_pitch * $index}] 0]
        lappend below [list metal2 [string map {_i_ _q_} $net] [expr {$width - 300 - $pin_pitch * $index}] 0]
    }
    dict for {net point} $trim_pins {
        if {[dict exists $levels $net]} {
            lappend below [list metal3 $net [expr {round([lindex $point 0] * 200)}] $trim_top]
        }
    }

    set result [dict create]
    set index 1
    dict for {net level} $levels {
        set bus [expr {$bus0 + $bus_pitch * $level}]
        set bus_y [expr {$bus + 60}]
        set xs {}
        foreach wire $wires {
            lassign $wire layer wire_net xw yw
            if {$wire_net ne $net} continue
            lappend xs $xw
            passives::rect $layer [expr {$xw - 40}] $bus_y [expr {$xw + 40}] $yw
            if {$layer eq "metal4"} {
                passives::via3 $xw $bus_y
            }
            passives::via2 $xw $bus_y
            passives::via1 $xw $bus_y
        }
        foreach entry $below {
            lassign $entry layer entry_net xb yb
            if {$entry_net ne $net} continue
            lappend xs $xb
            if {$layer eq "metal3"} {
                passives::rect metal3 [expr {$xb - 40}] $yb [expr {$xb + 40}] $bus_y
                passives::via2 $xb $bus_y
            } else {
                passives::rect metal2 [expr {$xb - 50}] 0 [expr {$xb + 50}] $bus_y
                passives::label_pin $net metal2 [expr {$xb - 50}] 0 [expr {$xb + 50}] 200 $index
                dict set result $net [list [passives::um $xb] 0.0]
                incr index
            }
            passives::via1 $xb $bus_y
        }
        passives::rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 60}] $bus [expr {[tcl::mathfunc::max {*}$xs] + 60}] [expr {$bus + 120}]
    }
    dict for {net point} $trim_pins {
        if {[regexp {^(trim|vocm)} $net]} {
            dict set result $net $point
        }
    }

    # shields, tied at both ends to the trim cell's vss rail
    set ends [list [expr {[lindex $columns 0] - 200}] [expr {[lindex $columns 5] + $unit_width + 200}]]
    foreach x $ends {
        passives::rect metal2 [expr {$x - 50}] 0 [expr {$x + 50}] [expr {$bus0 + $bus_pitch * [lindex $shields end] + 60}]
        passives::via2 $x 320
    }
    foreach level $shields {
        set bus [expr {$bus0 + $bus_pitch * $level}]
        passives::rect metal1 [expr {[lindex $ends 0] - 60}] $bus [expr {[lindex $ends 1] + 60}] [expr {$bus + 120}]
        foreach x $ends {
            passives::via1 $x [expr {$bus + 60}]
        }
    }
    passives::label_pin vss metal3 0 $rail_y $width $top $index
    dict set result vss [list [passives::um [expr {$width / 2}]] [passives::um [expr {$rail_y + $rail / 2}]]]

    select top cell
    return $result
}

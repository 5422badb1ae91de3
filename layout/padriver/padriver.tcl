# PA driver layout

# Load the sizes reader, the driver's device table and the groups
set here [file dirname [file normalize [info script]]]
set shared [file dirname $here]
set root [file dirname $shared]
foreach part {design netlist blocks} {
    source [file join $root corbleed lib $part.tcl]
}
source [file join $root corbleed lib blocks padriver.tcl]
foreach part {draw resistors capacitors} {
    source [file join $shared $part.tcl]
}
foreach part {stage balun bias} {
    source [file join $here $part.tcl]
}

namespace eval driver {
    # Width of the substrate ring, in um
    variable ring_width 1.2

    # Buses inside the ring on the left, from the outside in, and on the right
    variable left_buses {VDD IBIAS VB1 VB2}
    variable right_buses {VDD}
}

# Device table with one row for each plate of a split capacitor
proc driver::devices {design} {
    set table {}
    foreach {name group nodes} $padriver::devices {
        set count [expr {[dict exists $design $group units] ? [dict get $design $group units] : 1}]
        if {$count > 1} {
            for {set k 1} {$k <= $count} {incr k} {
                lappend table $name$k $group $nodes
            }
        } else {
            lappend table $name $group $nodes
        }
    }
    return $table
}

# Place a group cell upside down, its point (0, y) at (x, y0 - y)
proc driver::place_flipped {group name x y0} {
    set parent $draw::cell
    load $group
    select top cell
    lassign [box values] x1 y1 x2 y2
    draw::open $parent
    box values 0 0 0 0
    getcell $group
    identify $name
    select cell $name
    upsidedown
    move to [draw::snap [expr {$x + $x1}]]um [draw::snap [expr {$y0 - $y2}]]um
    select clear
}

# Draw one rppd bar into its own cell with both ends taken up to metal3
#
# Returns the ends as {net x y}, the first node's end at the top.
proc driver::bar {design cell name} {
    draw::open $cell
    set sizes [dict get $design [draw::group $name]]
    set w [dict get $sizes width]
    set placed [draw::device rppd $name [dict create w $w l [dict get $sizes length] bar 0 guard 0 doports 1] 0 0]
    lassign [draw::nets $name] first second
    set ends {}
    foreach label {R1 R2} net [list $first $second] {
        lassign [dict get $placed labels $label] x y
        resistors::terminal $x $y $w
        lappend ends [list $net $x $y]
    }
    return $ends
}

# Point of a net in a list of {net x y}, or the one on a side
proc driver::find {points net {side 0}} {
    foreach point $points {
        lassign $point name x y
        if {$name eq $net && ($side == 0 || $side * $x > 0)} {
            return [list $x $y]
        }
    }
    error "no point of $net on side $side"
}

# Shift a list of {net x y} points
proc driver::shift {points dx dy} {
    set moved {}
    foreach point $points {
        lassign $point net x y
        lappend moved [list $net [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $moved
}

# Lane of the stage that carries a net, as {y height end}
proc driver::lane {stage net} {
    foreach lane [dict get $stage lanes] {
        if {[lindex $lane 0] eq $net} {return [lrange $lane 1 end]}
    }
    error "no lane of $net"
}

# Run a metal3 stub from a point to a bus or column at x, with a via at
# the far end, and at the near end when the point is on metal4
proc driver::stub {x1 y x2 {near 0}} {
    draw::hwire m3 [expr {min($x1, $x2) - 0.3}] [expr {max($x1, $x2) + 0.3}] $y 0.4
    draw::via_at 3 $x2 $y
    if {$near} {draw::via_at 3 $x1 $y}
}

# Draw the whole block
proc driver::draw {design} {
    variable ring_width
    variable left_buses
    variable right_buses

    # Build the groups
    set stage [stage::draw $design]
    set balun [balun::draw $design]
    set source_resistor [balun::source_resistor $design]
    set bias [bias::draw $design]
    set lift [bar $design lift XRB1]
    set caps [dict create]
    foreach {name top bottom} {XCIP n s XCIN n s XC6 n s XC5 n s XCB2 w s XCB1 w s XCBI w e XCBP e w
                               XCO1 w e XCO2 w e XCO3 e w XCO4 e w} {
        dict set caps $name [capacitors::cap $design cap_[string tolower $name] $name $top $bottom]
    }

    # Find the columns right of the axis, mirrored on the left
    set outer [dict get $stage outer]
    set x_feed [expr {$outer + 1.2}]
    set x_load [expr {$x_feed + 1.5}]
    set x_in 7.2
    set x_coupling 14.0
    set x_rise [expr {$x_coupling - 0.8}]
    set x_balun_feed 36.5
    set x_lift -38.3
    set inputs [resistors::pair $design input_feeds gate_feed XRGP XRGN 1 $x_feed]
    set loads [resistors::pair $design loads load XRLN XRLP 1 $x_load]
    set balun_feeds [resistors::pair $design balun_feeds gate_feed XRG6 XRG5 0 $x_balun_feed]
    set bias_half [dict get $bias outer]
    set x_bias [expr {-($x_coupling + 13.09 + 0.5 + $bias_half)}]
    set x_ring [expr {-$x_bias + $bias_half + 4.6 + 0.6}]
    set edge_x [expr {$x_ring + $ring_width}]
    set buses {}
    foreach net $left_buses i {0 1 2 3} {
        dict set buses L$net [expr {-($x_ring - 1.0 - 1.2 * $i)}]
    }
    foreach net $right_buses i {0} {
        dict set buses R$net [expr {$x_ring - 1.0 - 1.2 * $i}]
    }

    # Stack the input capacitors, the stage upside down above them, the
    # loads and the coupling capacitors, the balun, XRS and the output pairs
    set y_in [expr {$ring_width + 1.0 + 6.63}]
    lassign [lane $stage GP] gate_lane_y
    lassign [lane $stage DN] drain_lane_y
    set feed_span [expr {2 * [lindex [find [dict get $inputs ends] GP -1] 1]}]
    set y0 [expr {max($y_in + 9.43 + 1.0 + [dict get $stage top], $ring_width + 2.2 + $gate_lane_y + $feed_span)}]
    set y_gate [expr {$y0 - $gate_lane_y}]
    set y_drain [expr {$y0 - $drain_lane_y}]
    set y_stage_bottom [expr {$y0 - [dict get $stage top]}]
    set y_inputs [expr {$y_gate - $feed_span / 2.0}]
    set load_half [lindex [find [dict get $loads ends] VDD -1] 1]
    set y_loads [expr {$y_drain + $load_half}]
    set y_vdd [expr {$y_loads + $load_half}]
    lassign [dict get [dict get $caps XC6] bounds] - cy1 - cy2
    set y_coupling [expr {max($y0 + 0.5, $y_vdd + 0.8) + 0.8 - $cy1}]
    set y_balun [expr {$y_coupling + $cy2 + 1.0}]
    set balun_lanes [dict get $balun lanes]
    lassign [dict get $source_resistor bounds] - rs_y1 - rs_y2
    set y_rs [expr {$y_balun + [dict get $balun top] + 0.5 - $rs_y1}]
    lassign [dict get [dict get $caps XCO1] bounds] ox1 oy1 ox2 oy2
    set x_out [expr {$ox2 + 1.2}]
    set y_out1 [expr {$y_rs + $rs_y2 + 1.0 - $oy1}]
    set y_out2 [expr {$y_out1 + ($oy2 - $oy1) + 1.2}]
    set y_out_track [expr {$y_out2 + $oy2 + 3.0}]
    set top [expr {$y_out_track + 2.0 + $ring_width}]

    # Place the groups
    draw::open padriver
    place_flipped stage stage 0 $y0
    draw::place input_feeds input_feeds 0 $y_inputs
    draw::place loads loads 0 $y_loads
    draw::place balun balun 0 $y_balun
    draw::place source_resistor source_resistor 0 $y_rs
    foreach {name x y} [list XCIP -$x_in $y_in XCIN $x_in $y_in \
                            XC6 -$x_coupling $y_coupling XC5 $x_coupling $y_coupling \
                            XCO1 -$x_out $y_out1 XCO2 -$x_out $y_out2 XCO3 $x_out $y_out1 XCO4 $x_out $y_out2] {
        set cell [dict get $caps $name cell]
        draw::place $cell $cell $x $y
        dict set caps $name at [list $x $y]
    }
    puts "padriver: stage from [format %.2f $y_stage_bottom] to [format %.2f [expr {$y0 + 0.5}]], balun at [format %.2f $y_balun], outputs at [format %.2f $y_out1] and [format %.2f $y_out2]"

    # Take each input up from its pin to its capacitor's bottom plate, and
    # its top plate up to the gate lane, which runs out to the feed
    foreach name {XCIP XCIN} side {-1 1} net {INP INN} gate {GP GN} {
        lassign [dict get $caps $name at] cx cy
        lassign [dict get $caps $name bottom] - bx by
        lassign [dict get $caps $name top] - tx ty
        draw::vwire m4 [expr {$cx + $bx}] 0 [expr {$cy + $by + 0.2}] 0.6
        dict set ports $net [list [expr {$cx + $bx}] 0 m4]
        draw::vwire m4 [expr {$cx + $tx}] [expr {$cy + $ty}] [expr {$y_gate + 0.2}] 0.4
        lassign [lane $stage $gate] - height end
        draw::hwire m3 $end [expr {$side * $x_feed}] $y_gate $height
        draw::via_at 3 [expr {$cx + $tx}] $y_gate 0.2 [expr {$height - 0.1}]
    }

    # Run each drain lane out to its load, with a riser to its coupling
    # capacitor's bottom plate
    foreach name {XC6 XC5} side {-1 1} net {DN DP} {
        lassign [lane $stage $net] - height end
        draw::hwire m3 $end [expr {$side * $x_load}] $y_drain $height
        lassign [dict get $caps $name at] cx cy
        lassign [dict get $caps $name bottom] - bx by
        set x [expr {$side * $x_rise}]
        draw::via_at 3 $x $y_drain 0.2 [expr {$height - 0.1}]
        draw::vwire m4 $x [expr {$y_drain - 0.2}] [expr {$cy + $by + 0.2}] 0.4
    }

    # Join the loads' VDD ends across the block to both VDD buses
    draw::hwire m3 [dict get $buses LVDD] [dict get $buses RVDD] $y_vdd 0.7
    foreach bus {LVDD RVDD} {
        draw::via_at 3 [dict get $buses $bus] $y_vdd
    }

    # Run each balun gate lane out to its feed, with a riser from its
    # coupling capacitor's top plate
    foreach name {XC6 XC5} gate {G6 G5} side {-1 1} {
        set lane [lsearch -inline -index 0 $balun_lanes $gate]
        lassign $lane - ly height inner outer
        set y [expr {$y_balun + $ly}]
        draw::hwire m3 $outer [expr {$side * $x_balun_feed}] $y $height
        lassign [dict get $caps $name at] cx cy
        lassign [dict get $caps $name top] - tx ty
        draw::vwire m4 [expr {$cx + $tx}] [expr {$cy + $ty}] [expr {$y + 0.2}] 0.4
        draw::via_at 3 [expr {$cx + $tx}] $y
    }
    set y_balun_gate [expr {$y_balun + [lindex [lsearch -inline -index 0 $balun_lanes G6] 1]}]
    draw::place balun_feeds balun_feeds 0 [expr {$y_balun_gate - [lindex [find [dict get $balun_feeds ends] G6 -1] 1]}]
    set balun_feed_ends [shift [dict get $balun_feeds ends] 0 [expr {$y_balun_gate - [lindex [find [dict get $balun_feeds ends] G6 -1] 1]}]]

    # Take X up from XM6 to the lower left output capacitor's bottom plate,
    # with a metal5 strap to the others, and S5 up from XM5, each joined to
    # its strip of XRS over a plate of metal4 that stops short of the other
    #
    # X and S5 carry the balun's current and its output, so their risers
    # are wide and every via on them is an array.
    lassign [lsearch -inline -index 0 $balun_lanes X] - x_lane x_height x_inner x_outer
    lassign [lsearch -inline -index 0 $balun_lanes S5] - s_lane s_height s_inner
    set strips [dict get $source_resistor strips]
    lassign [lsearch -inline -index 0 $strips X] - left right rx_y
    lassign [lsearch -inline -index 0 $strips S5] - - - rs_y
    set x_spine [expr {$x_outer + 1.8}]
    set y_x [expr {$y_balun + $x_lane}]
    set y_plates [expr {$y_out1 + $oy1 + 0.3}]
    draw::via_at 3 $x_spine $y_x 1.6 [expr {$x_height - 0.2}]
    draw::vwire m4 $x_spine [expr {$y_x - $x_height / 2.0}] [expr {$y_plates + 1.0}] 2.0
    draw::via_at 4 $x_spine [expr {$y_plates + 0.2}] 1.6 1.2
    set x_s5 [expr {$s_inner + 0.6}]
    draw::hwire m3 $s_inner [expr {$x_s5 + 0.5}] [expr {$y_balun + $s_lane}] $s_height
    draw::via_at 3 $x_s5 [expr {$y_balun + $s_lane}] 0.6 [expr {$s_height - 0.2}]
    draw::vwire m4 $x_s5 [expr {$y_balun + $s_lane - $s_height / 2.0}] [expr {$y_rs + $rs_y + 0.2}] 1.0
    set x_end [expr {$x_s5 - 0.5 - 0.4}]
    draw::via_at 3 [expr {($left + 0.2 + $x_end) / 2.0}] [expr {$y_rs + $rx_y}] [expr {$x_end - $left - 0.2}] 0.2
    draw::hwire m4 [expr {$x_spine - 1.0}] $x_end [expr {$y_rs + $rx_y}] 0.3
    set x_start [expr {$x_spine + 1.0 + 0.4}]
    draw::via_at 3 [expr {($x_start + $right - 0.2) / 2.0}] [expr {$y_rs + $rs_y}] [expr {$right - 0.2 - $x_start}] 0.2
    draw::hwire m4 $x_start [expr {$right - 0.2}] [expr {$y_rs + $rs_y}] 0.3

    # Drop stubs from each strip of XRS straight onto the lane below it
    #
    # The strips are only 0.3 um high between the bars' heads, so the
    # balun's current would otherwise run along them. The X stubs stop at
    # the X strip and the S5 stubs pass over it on metal4.
    set x_six [dict get $balun x6]
    set x_five [dict get $balun x5]
    foreach offset {-3.6 -1.2 1.2 3.6} {
        set x [expr {$x_six + $offset}]
        draw::via_at 3 $x $y_x 0.6 [expr {$x_height - 0.2}]
        draw::vwire m4 $x [expr {$y_x - 0.3}] [expr {$y_rs + $rx_y + 0.15}] 0.8
        set x [expr {$x_five + $offset}]
        if {abs($x - $x_s5) > 1.3} {
            draw::via_at 3 $x [expr {$y_balun + $s_lane}] 0.6 [expr {$s_height - 0.2}]
            draw::vwire m4 $x [expr {$y_balun + $s_lane - 0.3}] [expr {$y_rs + $rs_y + 0.15}] 0.8
        }
    }
    set x_plate [expr {$x_out - $ox2 + 0.3}]
    draw::rect m5 [expr {-$x_plate}] $y_plates $x_plate [expr {$y_out2 + $oy2 - 0.3}]

    # Join the output capacitors' top plates on TopMetal1 to OUT at the top
    #
    # The 50 ohm port takes the output through these straps, so they stay
    # on the thick top metal, clear of the plates by more than its spacing.
    set x_tab [expr {$x_out - [lindex [dict get $caps XCO1 top] 1]}]
    set x_strap [expr {$x_tab + 0.5}]
    foreach side {-1 1} {
        draw::rect m6 [expr {$side * ($x_strap - 1.0)}] [expr {$y_out1 - 1.0}] [expr {$side * ($x_strap + 1.0)}] [expr {$y_out_track + 1.0}]
    }
    draw::hwire m6 -$x_strap $x_strap $y_out_track 2.0
    draw::vwire m6 0 $y_out_track $top 2.0
    dict set ports OUT [list 0 $top m6]

    # Tie the balun's VSS lane to its tap strip, and run it out to the ring
    #
    # XM6's source current returns through this lane, so it keeps the
    # lane's height to the ring and drops onto the ring through via arrays.
    # The VSS port sits on the ring beside it.
    set y_tap [expr {$y_balun - 0.15}]
    lassign [lsearch -inline -index 0 $balun_lanes VSS] - v_lane v_height - v_outer
    set y_vss [draw::snap [expr {$y_balun + $v_lane}]]
    set x_tie [expr {$v_outer - 0.5}]
    draw::hwire m3 [expr {-$x_ring - 1.0}] $v_outer $y_vss $v_height
    draw::stack 1 3 $x_tie $y_vss
    draw::vwire m1 $x_tie $y_tap [expr {$y_vss + 0.2}] 0.4
    draw::hwire m1 [expr {-$x_ring - 0.6}] [expr {$v_outer + 0.2}] $y_tap 0.3
    draw::via_at 2 [expr {-$x_ring - 0.6}] $y_vss 0.8 [expr {$v_height - 0.2}]
    draw::via_at 1 [expr {-$x_ring - 0.6}] $y_vss 0.8 [expr {$v_height - 0.2}]

    # Carry the same current on a TopMetal1 strap over the lane, stacked
    # onto the lane over XM6 and onto the ring at its end
    set x_six [dict get $balun x6]
    set span [expr {2 * [dict get $balun end] - 2.0}]
    draw::via_at 3 $x_six $y_vss $span [expr {$v_height - 0.2}]
    draw::via_at 4 $x_six $y_vss $span [expr {$v_height - 0.2}]
    draw::via_at 5 $x_six $y_vss $span 0.62
    draw::hwire m6 [expr {-$x_ring - 1.2}] [expr {$x_six + $span / 2.0 + 0.4}] $y_vss 3.0

    # Drop the strap onto the ring through via arrays
    #
    # A single via stack here read 7.6 ohm, most of XM6's source
    # resistance, so every level takes an array over the ring's width and
    # the strap widens to 5.6 um above it.
    set x_drop [expr {-$x_ring - 0.5}]
    for {set n 1} {$n <= 4} {incr n} {
        draw::via_at $n $x_drop $y_vss 1.2 4.6
    }
    draw::via_at 5 [expr {$x_drop + 0.2}] $y_vss 1.1 4.6
    draw::rect m6 [expr {-$x_ring - 1.2}] [expr {$y_vss - 2.8}] [expr {-$x_ring + 0.6}] [expr {$y_vss + 2.8}]

    # Run the balun's VDD lane out to the right VDD bus
    lassign [lsearch -inline -index 0 $balun_lanes VDD] - d_lane d_height - d_outer
    draw::hwire m3 $d_outer [expr {[dict get $buses RVDD] + 0.3}] [expr {$y_balun + $d_lane}] $d_height
    draw::via_at 3 [dict get $buses RVDD] [expr {$y_balun + $d_lane}] 0.2 [expr {$d_height - 0.1}]

    # Take the balun feeds' far ends to their buses
    lassign [find $balun_feed_ends VB2 -1] x y
    stub $x $y [dict get $buses LVB2]
    lassign [find $balun_feed_ends VDD 1] x y
    stub $x $y [dict get $buses RVDD]

    # Tie the stage's bottom tap strip to the ring on both sides
    set x_vss [lindex [lsearch -inline -index 0 [dict get $stage trunks] VSS] 1]
    set y_stage_tap [expr {$y0 - ([dict get $stage top] - 0.5)}]
    foreach side {-1 1} {
        draw::hwire m1 [expr {$side * $x_vss}] [expr {$side * ($x_ring + 0.6)}] $y_stage_tap 0.8
    }

    # Join the input feeds' VB1 ends on a track below the input capacitors
    set y_vb1 [expr {$ring_width + 0.5}]
    foreach side {-1 1} {
        lassign [find [shift [dict get $inputs ends] 0 $y_inputs] VB1 $side] x y
        draw::vwire m3 $x $y_vb1 $y 0.4
    }

    # Place XCB2 and XCB1 below the stage beside the feeds, their bottom
    # plates tied down to the ring
    set lower [expr {$ring_width + 1.4 + 10.575}]
    foreach name {XCB2 XCB1} side {-1 1} {
        set cap [dict get $caps $name]
        lassign [dict get $cap bounds] bx1 by1 bx2 by2
        set x [expr {$side < 0 ? -$x_feed - 1.0 - $bx2 : $x_feed + 1.8 - $bx1}]
        draw::place [dict get $cap cell] [dict get $cap cell] $x $lower
        dict set caps $name at [list $x $lower]
        lassign [dict get $cap bottom] - px py
        draw::stack 1 4 [expr {$x + $px}] [expr {$lower + $py}] 1.8 0.2
        draw::vwire m1 [expr {$x + $px}] 0.6 [expr {$lower + $py}] 1.8
    }
    lassign [dict get $caps XCB1 at] x y
    lassign [dict get $caps XCB1 top] - tx ty
    draw::vwire m4 [expr {$x + $tx}] [expr {$y_vb1 - 0.3}] [expr {$y + $ty}] 0.4
    draw::via_at 3 [expr {$x + $tx}] $y_vb1
    draw::hwire m3 [dict get $buses LVB1] [expr {$x + $tx + 0.3}] $y_vb1 0.4
    draw::via_at 3 [dict get $buses LVB1] $y_vb1
    lassign [dict get $caps XCB2 at] x y
    lassign [dict get $caps XCB2 top] - tx ty
    stub [expr {$x + $tx}] [expr {$y + $ty}] [dict get $buses LVB2] 1

    # Place XCBP left of the stage and XCBI right of it
    set middle [expr {max($y_stage_bottom + ($y_drain - 2.0 - $y_stage_bottom) / 2.0, $lower + 2 * 10.575 + 2.0)}]
    foreach name {XCBP XCBI} side {-1 1} {
        set cap [dict get $caps $name]
        lassign [dict get $cap bounds] bx1 by1 bx2 by2
        set x [expr {$side < 0 ? -$x_load - 0.6 - $bx2 : $x_load + 0.6 - $bx1}]
        draw::place [dict get $cap cell] [dict get $cap cell] $x $middle
        dict set caps $name at [list $x $middle]
    }

    # Take XCBI's top plate to the IBIAS trunk and its bottom plate to the ring
    set x_ibias [lindex [lsearch -inline -index 0 [dict get $stage trunks] IBIAS] 1]
    lassign [dict get $caps XCBI at] x y
    lassign [dict get $caps XCBI top] - tx ty
    stub [expr {$x + $tx}] [expr {$y + $ty}] $x_ibias 1
    lassign [dict get $caps XCBI bottom] - px py
    draw::hwire m3 [expr {$x + $px - 0.3}] [expr {$x_ring + 0.9}] [expr {$y + $py}] 0.4
    draw::via_at 3 [expr {$x + $px}] [expr {$y + $py}]
    draw::stack 1 3 [expr {$x_ring + 0.6}] [expr {$y + $py}]

    # Take XCBP's bottom plate to the left VDD bus
    lassign [dict get $caps XCBP at] x y
    lassign [dict get $caps XCBP bottom] - px py
    stub [expr {$x + $px}] [expr {$y + $py}] [dict get $buses LVDD] 1

    # Take the stage's IBIAS trunk to the left IBIAS bus below XCBP's plates
    set y_ibias [expr {$y_stage_bottom + 2.5}]
    stub -$x_ibias $y_ibias [dict get $buses LIBIAS]
    draw::via_at 3 -$x_ibias $y_ibias

    # Place the references left of XC6, and XRB1 above them beside XRG6
    set y_bias [expr {$y_vdd + 1.3}]
    draw::place bias bias $x_bias $y_bias
    set y_bias_top [expr {$y_bias + [dict get $bias top]}]
    set spines {}
    foreach spine [dict get $bias spines] {
        lassign $spine net sx
        dict set spines $net [expr {$x_bias + $sx}]
    }
    lassign [find $lift VR1] - lift_low
    set y_lift [expr {$y_balun_gate + 3.5 - $lift_low}]
    draw::place lift lift $x_lift $y_lift

    # Join the references' spines to their buses and neighbours
    draw::vwire m4 [dict get $spines VDD] [expr {$y_vdd - 0.3}] [expr {$y_bias + 0.5}] 0.6
    draw::via_at 3 [dict get $spines VDD] $y_vdd
    draw::hwire m1 [expr {-$x_ring - 0.6}] [expr {$x_bias - $bias_half + 0.2}] $y_bias 0.3
    foreach net {IBIAS VB1 VB2} rise {1.6 2.8 4.0} {
        set y [expr {$y_bias_top + $rise}]
        draw::vwire m4 [dict get $spines $net] [expr {$y_bias_top - 0.5}] [expr {$y + 0.3}] 0.6
        stub [dict get $spines $net] $y [dict get $buses L$net] 1
    }
    lassign [find [shift $lift $x_lift $y_lift] VR1] x y
    draw::vwire m4 [dict get $spines VR1] [expr {$y_bias_top - 0.5}] [expr {$y + 0.3}] 0.6
    stub $x $y [dict get $spines VR1]
    lassign [find [shift $lift $x_lift $y_lift] VB1] x y
    stub $x $y [dict get $buses LVB1]

    # Take XCBP's top plate up past the VDD track to the VBP spine
    lassign [dict get $caps XCBP at] x y
    lassign [dict get $caps XCBP top] - tx ty
    set y_vbp [expr {$y_vdd + 0.8}]
    draw::vwire m4 [expr {$x + $tx}] [expr {$y + $ty}] [expr {$y_vbp + 0.3}] 0.4
    draw::vwire m4 [dict get $spines VBP] [expr {$y_vbp - 0.3}] [expr {$y_bias + 0.5}] 0.6
    stub [expr {$x + $tx}] $y_vbp [dict get $spines VBP] 1

    # Draw the buses
    dict for {name x} $buses {
        draw::vwire m4 $x [expr {$y_vb1 - 0.3}] [expr {$top - $ring_width - 0.5}] 0.6
    }

    # Widen the right VDD bus inward, which carries the pair's load current
    draw::vwire m4 [expr {[dict get $buses RVDD] - 0.5}] $y_vdd [expr {$y_balun + $d_lane}] 1.6
    dict set ports VDD [list $edge_x [expr {$y_balun + $d_lane}] m3]
    draw::hwire m3 [dict get $buses RVDD] $edge_x [expr {$y_balun + $d_lane}] $d_height
    set y_ibias_pin [expr {$y_bias + 2.0}]
    stub -$edge_x $y_ibias_pin [dict get $buses LIBIAS]
    dict set ports IBIAS [list -$edge_x $y_ibias_pin m3]

    # Line the side rings with metal1 to lower the resistance of VSS
    foreach side {-1 1} {
        draw::rect m1 [expr {$side * $x_ring}] $ring_width [expr {$side * ($x_ring - 2.5)}] [expr {$top - $ring_width}]
    }

    # Draw the substrate ring
    draw::tap p [expr {-$edge_x}] 0 $edge_x $ring_width
    draw::tap p [expr {-$edge_x}] [expr {$top - $ring_width}] $edge_x $top
    draw::tap p [expr {-$edge_x}] 0 [expr {-$x_ring}] $top
    draw::tap p $x_ring 0 $edge_x $top
    dict set ports VSS [list [expr {-$edge_x}] $y_vss m6]

    # Label the ports on their metal at the edge
    set index 1
    foreach net $padriver::ports {
        lassign [dict get $ports $net] x y layer
        set x [expr {$x == -$edge_x ? $x + 0.15 : ($x == $edge_x ? $x - 0.15 : $x)}]
        set y [expr {$y == 0 ? 0.15 : ($y == $top ? $top - 0.15 : $y)}]
        draw::pin $net $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $index
        incr index
    }

    # Label the ring's metal1 as a second shape of the VSS port
    #
    # The guard ring check reads a VSS label on the ring's own metal1.
    draw::rect m1 [expr {-$edge_x}] [expr {$y_vss - 0.15}] [expr {-$edge_x + 0.3}] [expr {$y_vss + 0.15}]
    label VSS c m1
    port make
    port VSS index [expr {[lsearch $padriver::ports VSS] + 1}]
    set area [expr {2 * $edge_x * $top}]
    puts "padriver: block [format %.2f [expr {2 * $edge_x}]] by [format %.2f $top] um, [format %.0f $area] um2"
    return [dict create width [expr {2 * $edge_x}] height $top area $area]
}

# Run in batch from the build folder
set source [file normalize [expr {[info exists env(SIZES)] ? $env(SIZES) : [file join $root build netlist padriver.sizes.tcl]}]]
set build [file join $root build layout padriver]
file mkdir $build
cd $build

# Remove the cells of the last run, which Magic would load in place of new ones
foreach old [glob -nocomplain -directory $build *.mag] {
    file delete $old
}

# Fix the seed, which the kit's magicrc takes from the clock
random seed 1
gds nodatestamp yes

# Draw, save the cells and write the GDS
set gds [file join [file dirname $build] padriver.gds]
if {[catch {
    set design [design::load $source]
    set draw::devices [driver::devices $design]
    set size [driver::draw $design]
    select clear
    load padriver
    writeall force
    gds write $gds
} message]} {
    puts stderr "padriver: $message"
    puts stderr $::errorInfo
    quit -noprompt
}
puts "padriver: wrote $gds"
quit -noprompt

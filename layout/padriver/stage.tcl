# Input stage

namespace eval stage {
    # The pair devices, a with its gate and drain on the left, the units of
    # each, the tail and its rows, one centred unit each
    variable a XM1P
    variable b XM1N
    variable units 3
    variable tail XMT
    variable rows 5

    # Centre gap for the lane crossings, and the space between the two drain
    # lanes and between the two gate lanes, in um
    variable gap 2.0
    variable pair_space 1.0

    # Trunks on each side from the inside out, each 0.6 um wide
    variable trunks {ST VSS IBIAS}
}

# Gencell parameters of one unit of the pair and of one tail row
proc stage::params {design} {
    variable units
    variable rows
    set fingers [dict get $design pair fingers]
    if {$fingers % $units} {
        error "pair: $fingers fingers do not split into $units units"
    }
    set tail [dict get $design tail fingers]
    if {$tail % $rows || ($tail / $rows) % 2} {
        error "tail: $tail fingers do not split into $rows rows of an even number of fingers"
    }
    return [list [draw::mos_params $design pair nf [expr {$fingers / $units}] botc 0] \
                [draw::mos_params $design tail nf [expr {$tail / $rows}] botc 0]]
}

# Half width of the rows, trunks excluded
proc stage::half_width {design} {
    variable gap
    variable units
    lassign [params $design] pair tail
    set xs [draw::row_positions [expr {2 * $units + 2}] [draw::unit_pitch $pair] $gap]
    set pair_end [expr {[lindex $xs end] + [lindex [dict get [draw::mos_geometry $pair] strips] end] + 0.3}]
    set tail_end [expr {[lindex [dict get [draw::mos_geometry $tail] strips] end] + 0.3}]
    return [expr {max($pair_end, $tail_end)}]
}

# Centres of the trunks on the right side, mirrored on the left
proc stage::trunk_x {half} {
    variable trunks
    set xs {}
    for {set i 0} {$i < [llength $trunks]} {incr i} {
        lappend xs [expr {$half + 0.6 + $i * 1.2}]
    }
    return $xs
}

# Draw the input stage into cell stage
#
# From the bottom up: a tap strip, the two drain lanes, the pair row with
# its source lane over the channel, the two gate lanes, the tail rows, each
# with its IBIAS lane above it, and a tap strip. The pair alternates units
# of a and b from the left, with a dummy at each end, so that the two
# devices are mirror images about x = 0 with their nets exchanged. Returns
# the lanes of each pair net as {net y height end}, the trunks and the extent.
proc stage::draw {design} {
    variable a
    variable b
    variable units
    variable tail
    variable rows
    variable gap
    variable pair_space
    variable trunks
    lassign [draw::nets $a] drain_a gate_a source
    lassign [draw::nets $b] drain_b gate_b
    lassign [draw::nets $tail] - bias - vss
    lassign [params $design] pair tail_params
    set space $draw::space
    set names [list $source $vss $bias]
    set half [half_width $design]
    draw::open stage

    # Lay out the pair row: dummy, a b a b a b, dummy
    set xs [draw::row_positions [expr {2 * $units + 2}] [draw::unit_pitch $pair] $gap]
    set units_list [list [list dummy_l $source $source $source [lindex $xs 0]]]
    set count {}
    foreach x [lrange $xs 1 end-1] i [lsearch -all [lrange $xs 1 end-1] *] {
        set name [expr {$i % 2 ? $b : $a}]
        lassign [draw::nets $name] d g s
        dict incr count $name
        lappend units_list [list ${name}_[dict get $count $name] $g $d $s $x]
    }
    lappend units_list [list dummy_r $source $source $source [lindex $xs end]]
    set geometry [draw::mos_geometry $pair]
    set pair_end [expr {[lindex $xs end] + [lindex [dict get $geometry strips] end] + 0.3}]
    set drop [expr {[dict get $geometry top] + $space + 2 * 0.4 + $pair_space}]
    set y_pair [expr {0.15 + 0.5 + $drop}]
    set row [draw::row [dict create kind sg13_lv_nmos params $pair y $y_pair units $units_list \
        lanes [list [list $source]] lane_twists {} \
        gates [list [list $gate_b $gate_a] [list $gate_a $gate_b]] gate_twists 0 gate_space $pair_space \
        drains [list [list $drain_a $drain_b] [list $drain_b $drain_a]] drain_twists 0 drain_space $pair_space \
        x1 -$pair_end x2 $pair_end]]

    # Lay the tail rows above it, one centred unit each
    set tail_geometry [draw::mos_geometry $tail_params]
    set tail_end [expr {[lindex [dict get $tail_geometry strips] end] + 0.3}]
    set last [dict get $row top]
    set tail_rows {}
    for {set r 1} {$r <= $rows} {incr r} {
        set y [expr {$last + $space + 0.4 + [dict get $tail_geometry half] + 0.2}]
        set unit [list ${tail}_$r $bias $source $vss 0.0]
        set tail_row [draw::row [dict create kind sg13_lv_nmos params $tail_params y $y units [list $unit] \
            lanes [list [list $source] [list $vss]] lane_twists {} gates [list [list $bias]] gate_twists {} \
            x1 -$tail_end x2 $tail_end]]
        lappend tail_rows $tail_row
        set last [dict get $tail_row top]
    }
    set y_top [expr {$last + 0.8}]

    # Run the source, VSS and IBIAS lanes out to their trunks
    set trunk_x [trunk_x $half]
    foreach tail_row $tail_rows {
        foreach ly [dict get $tail_row lanes] net [list $source $vss] {
            draw::exit_lane $ly [dict get $tail_row lane_height] [list $net] $names $names $trunk_x $tail_end
        }
        draw::exit_lane [dict get $tail_row gates] [dict get $tail_row gate_height] [list $bias] $names $names $trunk_x $tail_end
    }
    draw::exit_lane [dict get $row lanes] [dict get $row lane_height] [list $source] $names $names $trunk_x $pair_end

    # Tie the tap strips to the VSS trunks
    set x_vss [lindex $trunk_x 1]
    foreach ty [list 0.0 $y_top] {
        draw::tap p [expr {-$x_vss - 0.3}] [expr {$ty - 0.15}] [expr {$x_vss + 0.3}] [expr {$ty + 0.15}]
        foreach x [list -$x_vss $x_vss] {
            draw::stack 1 4 $x $ty
        }
    }

    # Draw the trunks: the sources over the rows, VSS and IBIAS over the height
    set y_source [lindex [dict get $row lanes] 0]
    set y_source_top [lindex [dict get [lindex $tail_rows end] lanes] 0]
    foreach x $trunk_x net $names {
        set y1 [expr {$net eq $source ? $y_source - 0.5 : -0.5}]
        set y2 [expr {$net eq $source ? $y_source_top + 0.5 : $y_top + 0.5}]
        foreach side {-1 1} {
            draw::vwire m4 [expr {$side * $x}] $y1 $y2 0.6
        }
    }

    # Report each pair net's lane that reaches the row end on its side
    set lanes {}
    foreach ly [dict get $row drains] nets [list [list $drain_a $drain_b] [list $drain_b $drain_a]] {
        if {[lindex $nets 0] eq $drain_a} {
            lappend lanes [list $drain_a $ly [dict get $row drain_height] -$pair_end] [list $drain_b $ly [dict get $row drain_height] $pair_end]
        }
    }
    foreach ly [dict get $row gates] nets [list [list $gate_b $gate_a] [list $gate_a $gate_b]] {
        if {[lindex $nets 0] eq $gate_a} {
            lappend lanes [list $gate_a $ly [dict get $row gate_height] -$pair_end] [list $gate_b $ly [dict get $row gate_height] $pair_end]
        }
    }
    return [dict create lanes $lanes trunks [lmap x $trunk_x net $names {list $net $x}] \
                y_pair $y_pair top [expr {$y_top + 0.5}] bottom -0.5 half $half outer [expr {[lindex $trunk_x end] + 0.3}]]
}

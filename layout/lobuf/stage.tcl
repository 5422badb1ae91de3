# Buffer stages

namespace eval stage {
    # Each stage: the pair device whose gate and drain leave on the left,
    # the other one, the tail, the units of each pair device and the rows of
    # the tail, one centred unit each
    variable stages {
        1 {a XM1N b XM1P tail XMT1 units 2 rows 1}
        2 {a XM2P b XM2N tail XMT2 units 2 rows 2}
        3 {a XM3N b XM3P tail XMT3 units 5 rows 2}
    }

    # Centre gap for the lane crossings, and the space between the two
    # drain lanes and between the two gate lanes, in um. The lanes of a
    # pair carry opposite phases, so their coupling counts twice on each
    # node, and they are kept 2 um apart.
    variable gap 2.0
    variable pair_space 2.0

    # Space between the pair's gate lanes and the source lane of the first
    # tail row, whose coupling loads the gates, in um
    variable tail_gap 1.5

    # Trunks on each side from the inside out, each 0.6 um wide
    variable trunks {S VSS VTG}
}

# Spec of a stage from the table
proc stage::spec {k} {
    variable stages
    if {![dict exists $stages $k]} {error "no stage $k"}
    return [dict get $stages $k]
}

# Gencell parameters of one unit of the pair and of the tail
proc stage::params {design k} {
    set spec [spec $k]
    set sizes [dict get $design pair$k]
    set fingers [dict get $sizes fingers]
    set units [dict get $spec units]
    if {$fingers % $units || ($fingers / $units) % 2} {
        error "pair$k: $fingers fingers do not split into $units units of an even number of fingers"
    }
    set tail [dict get $design tail$k]
    set rows [dict get $spec rows]
    if {[dict get $tail fingers] % $rows || ([dict get $tail fingers] / $rows) % 2} {
        error "tail$k: [dict get $tail fingers] fingers do not split into $rows rows of an even number of fingers"
    }
    # Leave the drain strips on metal1, because a drain strip on metal2
    # beside two source strips couples the node to the sources, which the
    # device model does not carry. The generator's viasrc sets the vias of
    # the odd strips, which carry the drains here.
    return [list [draw::mos_params $design pair$k nf [expr {$fingers / $units}] botc 0 viasrc 0] \
                [draw::mos_params $design tail$k nf [expr {[dict get $tail fingers] / $rows}] botc 0 viasrc 0]]
}

# Half width of the rows of a stage, trunks excluded
proc stage::half_width {design k} {
    variable gap
    lassign [params $design $k] pair tail
    set units [dict get [spec $k] units]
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

# Draw stage k into cell stagek, its rows reaching to a common half width
#
# From the bottom up: a tap strip, the two drain lanes, the pair row with
# its source lane over the channel, the two gate lanes, the tail rows, each
# with its source lane below it, its VSS lane over the channel and its VTG
# lane above it, and a tap strip. The pair alternates units of
# a and b from the left, with a dummy at each end, so that the two devices
# are mirror images about x = 0 with their nets exchanged. The drain and
# gate lanes cross at x = 0, and each net leaves on its own side, a on the
# left. The sources, VSS and VTG run out to trunks on metal4 on both sides.
# Returns the lanes of each pair net as {net y height end}, the trunks, the
# cross capacitors' cells, and the extent.
proc stage::draw {design k half} {
    variable gap
    variable pair_space
    variable tail_gap
    variable trunks
    set spec [spec $k]
    set a [dict get $spec a]
    set b [dict get $spec b]
    lassign [draw::nets $a] drain_a gate_a source
    lassign [draw::nets $b] drain_b gate_b
    lassign [draw::nets [dict get $spec tail]] - vtg - vss
    lassign [params $design $k] pair tail
    set space $draw::space
    set names [list $source $vss $vtg]

    # Draw the cross capacitors, which join each gate to the drain in phase
    # with it: on the left the one of b's gate and a's drain
    set crosses {}
    foreach {side gate drain} [list -1 $gate_b $drain_a 1 $gate_a $drain_b] {
        foreach {name group nodes} $draw::devices {
            if {$group eq "cross$k" && $nodes eq [list $gate $drain]} {
                lappend crosses $side [capacitors::cap $design cap_[string tolower $name] $name n s]
            }
        }
    }
    draw::open stage$k

    # Lay out the pair row: dummy, a b a b ..., dummy
    set units [dict get $spec units]
    set xs [draw::row_positions [expr {2 * $units + 2}] [draw::unit_pitch $pair] $gap]
    set rows {}
    lappend rows [list dummy_l $source $source $source [lindex $xs 0]]
    set count {}
    foreach x [lrange $xs 1 end-1] i [lsearch -all [lrange $xs 1 end-1] *] {
        set name [expr {$i % 2 ? $b : $a}]
        lassign [draw::nets $name] d g s
        dict incr count $name
        lappend rows [list ${name}_[dict get $count $name] $g $d $s $x]
    }
    lappend rows [list dummy_r $source $source $source [lindex $xs end]]
    set geometry [draw::mos_geometry $pair]
    set pair_end [expr {[lindex $xs end] + [lindex [dict get $geometry strips] end] + 0.3}]
    set drop [expr {[dict get $geometry top] + $space + 2 * 0.4 + $pair_space}]
    set y_pair [expr {0.15 + 0.5 + $drop}]
    set row [draw::row [dict create kind sg13_lv_nmos params $pair y $y_pair units $rows \
        lanes [list [list $source]] lane_twists {} \
        gates [list [list $gate_b $gate_a] [list $gate_a $gate_b]] gate_twists 0 gate_space $pair_space \
        drains [list [list $drain_a $drain_b] [list $drain_b $drain_a]] drain_twists 0 drain_space $pair_space bare_drains 1 \
        x1 -$pair_end x2 $pair_end]]

    # Place the cross capacitors over the two halves of the row and drop
    # their plates onto the inner gate lane and the inner drain lane
    set xc [expr {$pair_end / 2.0}]
    dict for {side cap} $crosses {
        set x [expr {$side * $xc}]
        draw::place [dict get $cap cell] [dict get $cap cell] $x $y_pair
        lassign [dict get $cap top] - tx ty
        set gy [lindex [dict get $row gates] 0]
        draw::vwire m4 [expr {$x + $tx}] [expr {$gy - 0.2}] [expr {$y_pair + $ty}] 0.4
        draw::via_at 3 [expr {$x + $tx}] $gy 0.2 [expr {[dict get $row gate_height] - 0.1}]
        lassign [dict get $cap bottom] - bx by
        set dy [lindex [dict get $row drains] 0]
        draw::vwire m4 [expr {$x + $bx}] [expr {$dy - 0.2}] [expr {$y_pair + $by}] 0.4
        draw::via_at 3 [expr {$x + $bx}] $dy 0.2 [expr {[dict get $row drain_height] - 0.1}]
    }

    # Lay the tail rows above it, one centred unit each
    set tail_geometry [draw::mos_geometry $tail]
    set tail_end [expr {[lindex [dict get $tail_geometry strips] end] + 0.3}]
    set last [dict get $row top]
    set tail_rows {}
    for {set r 1} {$r <= [dict get $spec rows]} {incr r} {
        set y [expr {$last + 2 * $space + 0.4 + [dict get $tail_geometry top] + ($r == 1 ? $tail_gap : 0.0)}]
        set unit [list [dict get $spec tail]_$r $vtg $source $vss 0.0]
        set tail_row [draw::row [dict create kind sg13_lv_nmos params $tail y $y units [list $unit] \
            lanes [list [list $vss]] lane_twists {} gates [list [list $vtg]] gate_twists {} \
            drains [list [list $source]] drain_twists {} bare_drains 1 \
            x1 -$tail_end x2 $tail_end]]
        lappend tail_rows $tail_row
        set last [dict get $tail_row top]
    }
    set y_top [expr {$last + 0.8}]

    # Run the source, VSS and VTG lanes out to their trunks
    set trunk_x [trunk_x $half]
    foreach tail_row $tail_rows {
        draw::exit_lane [dict get $tail_row drains] [dict get $tail_row drain_height] [list $source] $names $names $trunk_x $tail_end
        draw::exit_lane [dict get $tail_row lanes] [dict get $tail_row lane_height] [list $vss] $names $names $trunk_x $tail_end
        draw::exit_lane [dict get $tail_row gates] [dict get $tail_row gate_height] [list $vtg] $names $names $trunk_x $tail_end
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

    # Draw the trunks: the sources over the stage's rows, VSS and VTG over its height
    set y_source [lindex [dict get $row lanes] 0]
    set y_source_top [lindex [dict get [lindex $tail_rows end] drains] 0]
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
                row $row y_pair $y_pair xs $xs top [expr {$y_top + 0.5}] bottom -0.5 \
                a $a b $b]
}

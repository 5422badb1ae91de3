# Bias references

namespace eval bias {
    # Rows from the bottom up: group, device, the net of the dummies and
    # the units by instance
    variable rows {
        {pair_replica      sg13_lv_nmos VSS {XMR1}}
        {amplifier_replica sg13_lv_nmos VSS {XMR2}}
        {reference         sg13_lv_nmos VSS {XMB0 XMBP}}
        {mirror            sg13_lv_pmos VDD {XMP1 XMP0 XMP2}}
    }

    # Spines on each side from the inside out
    variable left {VSS IBIAS VR1}
    variable right {VDD VBP VB1 VB2}
}

# Draw the references into cell bias
#
# Each row has a dummy at both ends and a tap strip below it, and the PMOS
# row has an n-well with a second tap strip above it. Every lane runs out
# to a spine of its net on metal4, which also makes the diode connections.
# Returns the spines as {net x y1 y2} and the extent.
proc bias::draw {design} {
    variable rows
    variable left
    variable right
    set space $draw::space
    draw::open bias

    # Find the spines beyond the widest row
    set widest 0
    foreach spec $rows {
        lassign $spec group kind rail names
        set params [draw::mos_params $design $group]
        set widest [expr {max($widest, ([llength $names] + 2) * [draw::unit_pitch $params] / 2.0)}]
    }
    set spine_width 0.6
    set count [expr {max([llength $left], [llength $right])}]
    set spine_x {}
    for {set i 0} {$i < $count} {incr i} {
        lappend spine_x [expr {$widest + 2 * $space + $spine_width / 2.0 + $i * ($spine_width + 2 * $space)}]
    }
    set outer [expr {[lindex $spine_x end] + 0.3}]

    # Draw the rows from the bottom up, each above a tap strip
    set y 0.0
    set taps {}
    foreach spec $rows {
        lassign $spec group kind rail names
        set params [draw::mos_params $design $group botc 0]
        set geometry [draw::mos_geometry $params]
        set strips [dict get $geometry strips]
        set xs [draw::row_positions [expr {[llength $names] + 2}] [draw::unit_pitch $params] 0]
        set units [list [list ${group}_dummy_l $rail $rail $rail [lindex $xs 0]]]
        set lanes {}
        set gates {}
        foreach name $names x [lrange $xs 1 end-1] {
            lassign [draw::nets $name] d g s
            lappend units [list ${name}_1 $g $d $s $x]
            foreach net [list $s $d] {
                if {$net ni $lanes} {lappend lanes $net}
            }
            if {$g ni $gates} {lappend gates $g}
        }
        if {$rail ni $lanes} {lappend lanes $rail}
        lappend units [list ${group}_dummy_r $rail $rail $rail [lindex $xs end]]
        set well [expr {$kind eq "sg13_lv_pmos" ? "n" : "p"}]
        lappend taps [list $well $y]
        set y [expr {$y + [dict get $geometry top] + 1.0}]
        set end [expr {[lindex $xs end] + [lindex $strips end] + 0.3}]

        # Put the lanes below a finger too narrow to carry them, and leave
        # its strips on metal1, because the generator's metal2 on such
        # narrow strips lies within 0.21 um of its gate pads
        set reach [dict get $geometry reach]
        set over [expr {(2 * $reach - ([llength $lanes] - 1) * $space) / [llength $lanes] >= 0.3}]
        if {!$over} {
            dict set params viasrc 0
            dict set params viadrn 0
            set y [expr {$y + [llength $lanes] * (0.4 + $space)}]
        }
        set row [draw::row [dict create kind $kind params $params y $y units $units \
            lanes [expr {$over ? [lmap net $lanes {list $net}] : {}}] lane_twists {} \
            drains [expr {$over ? {} : [lmap net $lanes {list $net}]}] drain_twists {} \
            gates [lmap net $gates {list $net}] gate_twists {} x1 -$end x2 $end]]

        # Run every lane out to its spine
        set lane_ys [expr {$over ? [dict get $row lanes] : [dict get $row drains]}]
        set lane_height [expr {$over ? [dict get $row lane_height] : [dict get $row drain_height]}]
        foreach net $lanes ly $lane_ys {
            draw::exit_lane $ly $lane_height [list $net] $left $right $spine_x $end
        }
        foreach net $gates gy [dict get $row gates] {
            draw::exit_lane $gy [dict get $row gate_height] [list $net] $left $right $spine_x $end
        }

        # Close the n-well with a second tap strip above the PMOS row
        if {$well eq "n"} {
            lappend taps [list n [expr {[dict get $row top] + 0.8}]]
        }
        set y [expr {[dict get $row top] + 1.0}]
    }

    # Tie the tap strips to the rail spines
    foreach tap $taps {
        lassign $tap kind ty
        set net [expr {$kind eq "n" ? "VDD" : "VSS"}]
        set x [expr {$net in $left ? -[lindex $spine_x [lsearch $left $net]] : [lindex $spine_x [lsearch $right $net]]}]
        draw::tap $kind -$outer [expr {$ty - 0.15}] $outer [expr {$ty + 0.15}]
        draw::stack 1 4 $x $ty
    }

    # Cover the PMOS row and its taps with one well
    set pmos_taps [lsearch -all -index 0 -inline $taps n]
    draw::rect nwell [expr {-$outer - 0.3}] [expr {[lindex $pmos_taps 0 1] - 0.55}] \
        [expr {$outer + 0.3}] [expr {[lindex $pmos_taps end 1] + 0.55}]

    # Draw the spines
    set spines {}
    set y2 [expr {[lindex $pmos_taps end 1] + 0.5}]
    foreach net $left x [lrange $spine_x 0 [expr {[llength $left] - 1}]] {
        draw::vwire m4 -$x -0.5 $y2 $spine_width
        lappend spines [list $net -$x -0.5 $y2]
    }
    foreach net $right x [lrange $spine_x 0 [expr {[llength $right] - 1}]] {
        draw::vwire m4 $x -0.5 $y2 $spine_width
        lappend spines [list $net $x -0.5 $y2]
    }
    return [dict create spines $spines top $y2 bottom -0.5 outer $outer]
}

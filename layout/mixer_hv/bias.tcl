# Bias mirrors of the hv mixer

namespace eval bias {}

# Draw XMCR, XMB1 to XMB3, XMP3 and XMP4 into cell bias
#
# Three rows, bottom up: the cascode replica XMCR, the NMOS mirror XMB1
# XMB2 XMB3 and the PMOS mirror XMP3 XMP4 in an n-well, each with a dummy
# at both ends. Every lane runs out to a spine of its net on metal4, which
# also makes the diode connections. Returns the spines as {net x y1 y2}.
proc bias::draw {design} {
    set space $draw::space
    draw::open bias
    lassign [draw::nets XMB1] ibias - vss
    lassign [draw::nets XMB2] vbp
    lassign [draw::nets XMB3] vlo
    lassign [draw::nets XMCR] vcas - ncr
    lassign [draw::nets XMP3] - - vdd
    set left [list $ncr $ibias $vlo $vss]
    set right [list $vcas $vbp $vdd]

    # Each row: group, device, rail, units, channel lanes top first, gate lanes
    set rows [list \
        [list replica sg13_hv_nmos $vss {XMCR} [list $vss $vcas $ncr] [list $vcas]] \
        [list bias_nmos sg13_hv_nmos $vss {XMB1 XMB2 XMB3} [list $vss $ibias $vbp $vlo] [list $ibias]] \
        [list bias_pmos sg13_hv_pmos $vdd {XMP3 XMP4} [list $vdd $vbp $vcas] [list $vbp]]]

    # Find the spines beyond the widest row
    set widest 0
    foreach spec $rows {
        lassign $spec group kind rail names
        set pitch [draw::unit_pitch [draw::mos_params $design $group]]
        set widest [expr {max($widest, ([llength $names] + 2) * $pitch / 2.0)}]
    }
    set spine_width 0.6
    set spine_x {}
    for {set i 0} {$i < [llength $left]} {incr i} {
        lappend spine_x [expr {$widest + 2 * $space + $spine_width / 2.0 + $i * ($spine_width + 2 * $space)}]
    }
    set outer [expr {[lindex $spine_x end] + 0.3}]

    # Put VDD on the outermost spine on the right, like VSS on the left
    set right_x [lreplace [lrange $spine_x 0 [expr {[llength $right] - 1}]] end end [lindex $spine_x end]]

    # Draw the rows from the bottom up, each above a tap strip
    set y 0.0
    set taps {}
    foreach spec $rows {
        lassign $spec group kind rail names lanes gates
        set params [draw::mos_params $design $group botc 0]
        set geometry [draw::mos_geometry $params]
        set strips [dict get $geometry strips]
        set xs [draw::row_positions [expr {[llength $names] + 2}] [draw::unit_pitch $params] 0]
        set units [list [list ${group}_dummy_l $rail $rail $rail [lindex $xs 0]]]
        foreach name $names x [lrange $xs 1 end-1] {
            lassign [draw::nets $name] d g s
            lappend units [list $name $g $d $s $x]
        }
        lappend units [list ${group}_dummy_r $rail $rail $rail [lindex $xs end]]
        set well [expr {$kind eq "sg13_hv_pmos" ? "hvn" : "hvp"}]
        lappend taps [list $well $y]
        set y [expr {$y + [dict get $geometry top] + 1.0}]
        set end [expr {[lindex $xs end] + [lindex $strips end] + 0.3}]
        set lane_nets {}
        foreach net $lanes {lappend lane_nets [list $net]}
        set gate_nets {}
        foreach net $gates {lappend gate_nets [list $net]}
        set row [draw::row [dict create kind $kind params $params y $y units $units \
            lanes $lane_nets lane_twists {} gates $gate_nets gate_twists {} x1 -$end x2 $end]]

        # Run every lane out to its spine
        foreach net $lanes ly [dict get $row lanes] {
            exit_lane $ly [dict get $row lane_height] $net $left $right $spine_x $right_x $end
        }
        foreach net $gates gy [dict get $row gates] {
            exit_lane $gy [dict get $row gate_height] $net $left $right $spine_x $right_x $end
        }

        # Close the n-well with a second tap strip above the PMOS row
        if {$well eq "hvn"} {
            lappend taps [list hvn [expr {[dict get $row top] + 0.8}]]
        }
        set y [expr {[dict get $row top] + 1.0}]
    }

    # Tie the tap strips to the rail spines
    foreach tap $taps {
        lassign $tap kind ty
        set x [expr {$kind eq "hvn" ? [lindex $spine_x end] : -[lindex $spine_x end]}]
        draw::tap $kind -$outer [expr {$ty - 0.15}] $outer [expr {$ty + 0.15}]
        draw::stack 1 4 $x $ty
    }

    # Cover the PMOS row and its taps with one well, which must enclose a
    # thick-oxide tap by 0.62 um
    set pmos_taps [lsearch -all -index 0 -inline $taps hvn]
    draw::rect nwell [expr {-$outer - 0.7}] [expr {[lindex $pmos_taps 0 1] - 0.8}] \
        [expr {$outer + 0.7}] [expr {[lindex $pmos_taps end 1] + 0.8}]

    # Draw the spines
    set spines {}
    set y2 [expr {[lindex $pmos_taps end 1] + 0.5}]
    foreach x $spine_x net $left {
        draw::vwire m4 -$x -0.5 $y2 $spine_width
        lappend spines [list $net -$x -0.5 $y2]
    }
    foreach x $right_x net $right {
        draw::vwire m4 $x -0.5 $y2 $spine_width
        lappend spines [list $net $x -0.5 $y2]
    }
    return [dict create spines $spines outer [expr {$outer + 0.7}]]
}

# Extend a lane from the row ends to the spine of its net on either side
proc bias::exit_lane {y height net left right left_x right_x end} {
    foreach side {-1 1} names [list $left $right] xs [list $left_x $right_x] {
        set i [lsearch $names $net]
        if {$i < 0} continue
        set x [expr {$side * [lindex $xs $i]}]
        draw::hwire m3 [expr {$x + $side * 0.3}] [expr {$side * ($end - 0.1)}] $y $height
        draw::via_at 3 $x $y 0.2 [expr {max(0.2, $height - 0.1)}]
    }
}

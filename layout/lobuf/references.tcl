# Bias references

namespace eval references {
    # Rows from the bottom up: group, device, the net of the dummies, the
    # units by instance, and the fingers of a unit where a device is split
    # into units of one finger
    variable rows {
        {replica3    sg13_lv_nmos VSS {XMR3} {}}
        {replica2    sg13_lv_nmos VSS {XMR2} {}}
        {replica1    sg13_lv_nmos VSS {XMR1} {}}
        {loop_pair   sg13_lv_nmos AT  {XMRT} {}}
        {loop_tail   sg13_lv_nmos VSS {XMTR} {}}
        {reference   sg13_lv_nmos VSS {XMB0 XMBP} {}}
        {mirror      sg13_lv_pmos VDD {XMP1 XMP2 XMP0 XMP3 XMPT XMPT XMPT XMPT} 1}
    }

    # Spines on each side from the inside out
    variable left {VSS IBIAS VR1 VR2 VR3 AT}
    variable right {VDD VBP VB1 VB2 VB3 VTG}
}

# Draw the references into cell references
#
# Each row has a dummy at both ends and a tap strip below it, and the PMOS
# row has an n-well with a second tap strip above it. Every lane runs out
# to a spine of its net on metal4, which also makes the diode connections.
# Returns the spines as {net x y1 y2} and the extent.
proc references::draw {design} {
    variable rows
    variable left
    variable right
    set space $draw::space
    draw::open references

    # Find the spines beyond the widest row
    set widest 0
    foreach spec $rows {
        lassign $spec group kind rail names nf
        set params [draw::mos_params $design $group {*}[expr {$nf eq "" ? {} : [list nf $nf]}]]
        set widest [expr {max($widest, ([llength $names] + 2) * [draw::unit_pitch $params] / 2.0)}]
    }
    set spine_width 0.6
    set spine_x {}
    for {set i 0} {$i < [llength $left]} {incr i} {
        lappend spine_x [expr {$widest + 2 * $space + $spine_width / 2.0 + $i * ($spine_width + 2 * $space)}]
    }
    set outer [expr {[lindex $spine_x end] + 0.3}]

    # Draw the rows from the bottom up, each above a tap strip
    set y 0.0
    set taps {}
    foreach spec $rows {
        lassign $spec group kind rail names nf
        set params [draw::mos_params $design $group botc 0 {*}[expr {$nf eq "" ? {} : [list nf $nf]}]]
        set geometry [draw::mos_geometry $params]
        set strips [dict get $geometry strips]
        set xs [draw::row_positions [expr {[llength $names] + 2}] [draw::unit_pitch $params] 0]
        set units [list [list ${group}_dummy_l $rail $rail $rail [lindex $xs 0]]]
        set lanes {}
        set gates {}
        set count {}
        foreach name $names x [lrange $xs 1 end-1] {
            lassign [draw::nets $name] d g s
            dict incr count $name
            lappend units [list ${name}_[dict get $count $name] $g $d $s $x]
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
    foreach x $spine_x l $left r $right {
        draw::vwire m4 -$x -0.5 $y2 $spine_width
        draw::vwire m4 $x -0.5 $y2 $spine_width
        lappend spines [list $l -$x -0.5 $y2] [list $r $x -0.5 $y2]
    }
    return [dict create spines $spines top $y2 bottom -0.5 outer $outer]
}

# Draw the three lifts as bars side by side into cell lifts
#
# Each bar has its VB end at the top and its VR end at the bottom, which
# returns on metal4 beside the bar. Returns the points where the wires to
# the tracks start, as {net x y}, and the extent.
proc references::lifts {design} {
    draw::open lifts
    set pitch 2.0
    set ends {}
    set left 0
    set right 0
    set top 0
    foreach name {XRB1 XRB2 XRB3} i {0 1 2} {
        set sizes [dict get $design [draw::group $name]]
        set w [dict get $sizes width]
        set x [expr {-$i * $pitch}]
        set placed [draw::device rppd $name [dict create w $w l [dict get $sizes length] bar 0 guard 0 doports 1] $x 0]
        lassign [draw::nets $name] vb vr
        lassign [dict get $placed labels R1] tx ty
        lassign [dict get $placed labels R2] bx by
        lassign [dict get $placed bounds] x1 y1 x2 y2

        # Take the VB end up and return the VR end beside the bar
        resistors::terminal $tx $ty $w
        resistors::terminal $bx $by $w
        draw::via_at 3 $tx $ty
        set xr [expr {$bx + 0.8}]
        draw::hwire m3 $bx [expr {$xr + 0.3}] $by 0.4
        draw::via_at 3 $xr $by
        lappend ends [list $vb $tx [expr {$ty - 0.3}]] [list $vr $xr [expr {$by - 0.3}]]
        set left [expr {min($left, $x1)}]
        set right [expr {max($right, $x2, $xr + 0.3)}]
        set top [expr {max($top, $y2, $ty + 0.3)}]
    }
    return [dict create cell lifts ends $ends left $left right $right top $top]
}

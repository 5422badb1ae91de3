# Switching quad of the hv mixer

namespace eval quad {
    # Centre gap for the lane crossings, offset of the LO feed, and reach of
    # the RF outputs beyond the row ends, in um
    variable gap 3.0
    variable feed 0.6
    variable reach 1.2

    # Space the lanes over the channel apart, since the outputs' coupling to
    # the drain lanes and to each other sets the output pole
    variable lane_space 0.6
}

# Order of the switch units along the row
#
# The left half repeats XM3 XM4 XM6 XM5, so that each pair that shares a
# source has one centroid. The right half is its mirror image with XM3 and
# XM6, and XM4 and XM5, exchanged, which maps CN1 onto CN2 and RFP onto RFN.
proc quad::order {units} {
    set left {}
    while {[llength $left] < 2 * $units} {
        lappend left XM3 XM4 XM6 XM5
    }
    set left [lrange $left 0 [expr {2 * $units - 1}]]
    set right {}
    foreach name [lreverse $left] {
        lappend right [string map {XM3 XM6 XM6 XM3 XM4 XM5 XM5 XM4} $name]
    }
    return [concat $left $right]
}

# Centroid of each switch, in unit pitches from the axis
proc quad::centroids {names} {
    set n [llength $names]
    set found {}
    foreach name $names i [lsearch -all -regexp $names .] {
        dict lappend found $name [expr {$i - ($n - 1) / 2.0}]
    }
    set result {}
    foreach name [lsort [dict keys $found]] {
        set places [dict get $found $name]
        dict set result $name [format %.2f [expr {[tcl::mathop::+ {*}$places] / [llength $places]}]]
    }
    return $result
}

# Draw the quad into cell quad
#
# One row of units with the source lanes of CN1 and CN2 above those of RFP
# and RFN, all crossing at the axis. The LO lanes above the row cross at
# the middle of each half, so that each LO net lies nearest the row for
# half its length. The LO feed comes down to the axis from above. Each
# output leaves its row end on its lane and turns up beyond the end of the
# LO lanes, so that it crosses no LO net.
proc quad::draw {design} {
    variable gap
    variable feed
    variable reach
    variable lane_space
    draw::open quad

    # Split each switch into twice its units of half the fingers, so that
    # even one unit per switch gives each pair one centroid
    set fingers [dict get $design switch fingers]
    if {$fingers % 2} {error "the quad splits each switch unit in two, and $fingers fingers do not split"}
    set params [draw::mos_params $design switch botc 0 nf [expr {$fingers / 2}]]
    set strips [dict get [draw::mos_geometry $params] strips]
    set names [order [expr {2 * [dict get $design switch units]}]]
    puts "quad: units [join $names { }]"
    puts "quad: centroids [centroids $names]"
    set xs [draw::row_positions [llength $names] [draw::unit_pitch $params] $gap]

    # List the units with their nets from the netlist
    set units {}
    set count {}
    foreach name $names x $xs {
        lassign [draw::nets $name] d g s
        dict incr count $name
        lappend units [list ${name}_[dict get $count $name] $g $d $s $x]
    }
    lassign [draw::nets XM3] rfp lop cn1
    lassign [draw::nets XM6] rfn - cn2
    set lon [lindex [draw::nets XM4] 1]

    # Twist the LO lanes between the two middle units of each half
    set quarter [expr {[llength $names] / 4}]
    set q [expr {([lindex $xs [expr {$quarter - 1}]] + [lindex $xs $quarter]) / 2.0}]

    # Draw the row
    set x1 [expr {[lindex $xs 0] + [lindex $strips 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + [lindex $strips end] + 0.3}]
    set row [draw::row [dict create kind sg13_hv_nmos params $params y 0 units $units \
        lanes [list [list $cn1 $cn2] [list $cn2 $cn1] [list $rfp $rfn] [list $rfn $rfp]] \
        lane_twists 0 lane_space $lane_space \
        gates [list [list $lop $lon $lop] [list $lon $lop $lon]] \
        gate_twists [list $q [expr {-$q}]] \
        x1 $x1 x2 $x2]]
    set lanes [dict get $row lanes]
    set gates [dict get $row gates]

    # Take the outputs out of the row ends and up
    set rf_y [lindex $lanes 2]
    set height [dict get $row lane_height]
    set top [expr {[dict get $row top] + 1.0}]
    set output [expr {$x2 + $reach}]
    foreach x [list [expr {-$output}] $output] end [list $x1 $x2] {
        draw::hwire m3 $end $x $rf_y $height
        draw::via_at 3 $x $rf_y 0.2 [expr {$height - 0.1}]
        draw::vwire m4 $x [expr {$rf_y - 0.2}] $top 0.3
    }

    # Tap the substrate under the row
    set bottom [expr {[dict get $row bottom] - 1.0}]
    set substrate [expr {$bottom + 0.4}]
    draw::tap hvp $x1 [expr {$substrate - 0.15}] $x2 [expr {$substrate + 0.15}]

    # Bring the LO feed down to its lanes
    draw::via_at 3 [expr {-$feed}] [lindex $gates 1]
    draw::vwire m4 [expr {-$feed}] [lindex $gates 1] $top 0.3
    draw::via_at 3 $feed [lindex $gates 0]
    draw::vwire m4 $feed [lindex $gates 0] $top 0.3

    return [dict create cn_y [lindex $lanes 0] lane_height $height \
                x1 $x1 x2 $x2 output $output bottom $bottom feed $feed top $top substrate $substrate]
}

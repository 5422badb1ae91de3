# Cascode pair

namespace eval cascode {
    # Centre gap, in um
    variable gap 3.0
}

# Order of the cascode units along the row
#
# The left half alternates XMC1 and XMC2 from the row end, and the right
# half is its mirror image with the two exchanged, so that each half sees
# the same wiring.
proc cascode::order {units} {
    set left {}
    for {set i 0} {$i < $units} {incr i} {
        lappend left [expr {$i % 2 ? "XMC2" : "XMC1"}]
    }
    set right {}
    foreach name [lreverse $left] {
        lappend right [string map {XMC1 XMC2 XMC2 XMC1} $name]
    }
    return [concat $left $right]
}

# Draw XMC1 and XMC2 into cell cascode
#
# One row of units with the drain lanes of CN1 and CN2 above the source
# lanes of DN1 and DN2, each pair crossing at the axis, and the VCAS gate
# lane above the row. Each net leaves its row end on its lane, CN1 and
# DN1 on the left.
proc cascode::draw {design} {
    variable gap
    draw::open cascode
    set params [draw::mos_params $design cascode botc 0]
    set strips [dict get [draw::mos_geometry $params] strips]
    set names [order [dict get $design cascode units]]
    puts "cascode: units [join $names { }]"
    set xs [draw::row_positions [llength $names] [draw::unit_pitch $params] $gap]

    # List the units with their nets from the netlist
    set units {}
    set count {}
    foreach name $names x $xs {
        lassign [draw::nets $name] d g s
        dict incr count $name
        lappend units [list ${name}_[dict get $count $name] $g $d $s $x]
    }
    lassign [draw::nets XMC1] cn1 vcas dn1
    lassign [draw::nets XMC2] cn2 - dn2

    # Draw the row
    set x1 [expr {[lindex $xs 0] + [lindex $strips 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + [lindex $strips end] + 0.3}]
    set row [draw::row [dict create kind sg13_hv_nmos params $params y 0 units $units \
        lanes [list [list $cn1 $cn2] [list $cn2 $cn1] [list $dn1 $dn2] [list $dn2 $dn1]] \
        lane_twists 0 gates [list [list $vcas]] gate_twists {} x1 $x1 x2 $x2]]
    set lanes [dict get $row lanes]

    # Tap the substrate under the row
    set bottom [expr {[dict get $row bottom] - 1.0}]
    set substrate [expr {$bottom + 0.4}]
    draw::tap hvp $x1 [expr {$substrate - 0.15}] $x2 [expr {$substrate + 0.15}]

    return [dict create cn_y [lindex $lanes 0] dn_y [lindex $lanes 2] lane_height [dict get $row lane_height] \
                gate_y [lindex [dict get $row gates] 0] gate_height [dict get $row gate_height] \
                x1 $x1 x2 $x2 bottom $bottom top [dict get $row top] substrate $substrate]
}

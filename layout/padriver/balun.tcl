# Output balun

namespace eval balun {
    # Space between the two devices at the axis, in um, and the bars of XRS
    variable gap 4.0
    variable bars 5
}

# Gencell parameters of one balun device
proc balun::params {design group} {
    return [draw::mos_params $design $group botc 0]
}

# Half width of one device's row, lanes included
proc balun::end {design} {
    set geometry [draw::mos_geometry [params $design amplifier]]
    return [expr {[lindex [dict get $geometry strips] end] + 0.3}]
}

# Draw the balun into cell balun
#
# XM6 sits left of the axis and XM5 right of it, in one row over a tap
# strip, each with two lanes over its channel and its gate lane above.
# XM6's lanes carry X on top and VSS below, XM5's S5 on top and VDD below.
# Returns the lanes as {net y height x_inner x_outer} and the extent.
proc balun::draw {design} {
    variable gap
    set space $draw::space
    set end [end $design]
    set x6 [expr {-$gap / 2.0 - $end}]
    set x5 [expr {$gap / 2.0 + $end}]
    set six [params $design amplifier]
    set five [params $design follower]
    set geometry [draw::mos_geometry $six]
    draw::open balun

    # Draw both rows
    set y [expr {0.15 + 1.0 + [dict get $geometry top]}]
    set lanes {}
    foreach name {XM6 XM5} x [list $x6 $x5] params [list $six $five] {
        lassign [draw::nets $name] d g s
        set upper [expr {$name eq "XM6" ? $d : $s}]
        set lower [expr {$name eq "XM6" ? $s : $d}]
        set row [draw::row [dict create kind sg13_lv_nmos params $params y $y \
            units [list [list ${name}_1 $g $d $s $x]] \
            lanes [list [list $upper] [list $lower]] lane_twists {} \
            gates [list [list $g]] gate_twists {} \
            x1 [expr {$x - $end}] x2 [expr {$x + $end}]]]
        set inner [expr {$x < 0 ? $x + $end : $x - $end}]
        set outer [expr {$x < 0 ? $x - $end : $x + $end}]
        foreach net [list $upper $lower] ly [dict get $row lanes] {
            lappend lanes [list $net $ly [dict get $row lane_height] $inner $outer]
        }
        lappend lanes [list $g [dict get $row gates] [dict get $row gate_height] $inner $outer]
        set top [dict get $row top]
    }

    # Draw the tap strip below the row
    set outer [expr {$x5 + $end}]
    draw::tap p -$outer -0.15 $outer 0.15

    return [dict create lanes $lanes top $top outer $outer x6 $x6 x5 $x5 end $end]
}

# Draw XRS into cell source_resistor as parallel bars, each end joined on
# a metal3 strip
#
# The extraction puts a few ohms at each end of an rppd bar whatever its
# width, so a 10 ohm resistor drawn as one wide bar reads about 14 ohm
# more. Bars in parallel divide it. Returns the strips as {net x1 x2 y}
# and the bounds.
proc balun::source_resistor {design} {
    variable bars
    draw::open source_resistor
    set sizes [dict get $design source_resistor]
    set w [expr {[dict get $sizes width] / $bars}]
    set pitch [expr {$w + $resistors::gap}]
    lassign [draw::nets XRS] first second
    set strips {}
    for {set i 0} {$i < $bars} {incr i} {
        set x [expr {($i - ($bars - 1) / 2.0) * $pitch}]
        set placed [draw::device rppd XRS_[expr {$i + 1}] [dict create w $w l [dict get $sizes length] bar 0 guard 0 doports 1] $x 0]
        foreach label {R1 R2} net [list $first $second] {
            lassign [dict get $placed labels $label] lx ly
            resistors::terminal $lx $ly $w
            dict set ends $net $ly
        }
        lassign [dict get $placed bounds] bx1 by1 bx2 by2
        if {$i == 0} {set left $bx1}
        set right $bx2
    }
    foreach net [list $first $second] {
        set y [dict get $ends $net]
        draw::hwire m3 [expr {$left + 0.05}] [expr {$right - 0.05}] $y 0.3
        lappend strips [list $net [expr {$left + 0.05}] [expr {$right - 0.05}] $y]
    }
    return [dict create strips $strips bounds [list $left $by1 $right $by2]]
}

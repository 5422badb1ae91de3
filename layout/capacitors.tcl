# Capacitors

namespace eval capacitors {
    # Width of the top plate tab on TopMetal1, in um
    variable tab 2.0
}

# Draw one MIM capacitor into its own cell
#
# The top plate leaves on a TopMetal1 tab on side top (w, e, s or n) and
# drops to metal4 beyond the bottom plate; the bottom plate drops to metal4
# on side bottom (w, e, s or n) through its rim outside the MIM. Returns
# the cell, its bounds and the metal4 points of both plates.
proc capacitors::cap {design cell name top bottom} {
    variable tab
    draw::open $cell
    set sizes [dict get $design [draw::group $name]]
    set w [dict get $sizes width]
    set l [dict get $sizes length]
    set placed [draw::device cap_cmim $name [dict create w $w l $l] 0 0]
    lassign [dict get $placed bounds] x1 y1 x2 y2
    lassign [draw::nets $name] top_net bottom_net

    # Run the top plate out on a tab and drop it
    set h [expr {$tab / 2.0}]
    if {$top in {w e}} {
        set side [expr {$top eq "w" ? -1 : 1}]
        set edge [expr {$side > 0 ? $x2 : $x1}]
        set drop [expr {$edge + $side * 2.0}]
        set plate [expr {$w / 2.0 - 0.5}]
        draw::rect m6 [expr {$side * $plate}] -$h [expr {$drop + $side * 0.8}] $h
        set top_point [list $drop 0]
    } else {
        set side [expr {$top eq "s" ? -1 : 1}]
        set edge [expr {$side > 0 ? $y2 : $y1}]
        set drop [expr {$edge + $side * 2.0}]
        set plate [expr {$l / 2.0 - 0.5}]
        draw::rect m6 -$h [expr {$side * $plate}] $h [expr {$drop + $side * 0.8}]
        set top_point [list 0 $drop]
    }
    lassign $top_point tx ty
    draw::stack 4 6 $tx $ty 0.62 0.62
    draw::rect m5 [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 0.5}]

    # Drop the bottom plate through its rim
    set rim 0.3
    switch -- $bottom {
        w {set point [list [expr {$x1 + $rim}] 0]; set size {0.2 2.0}}
        e {set point [list [expr {$x2 - $rim}] 0]; set size {0.2 2.0}}
        s {set point [list 0 [expr {$y1 + $rim}]]; set size {2.0 0.2}}
        n {set point [list 0 [expr {$y2 - $rim}]]; set size {2.0 0.2}}
    }
    draw::via_at 4 {*}$point {*}$size 0.1
    set bounds [list [expr {min($x1, $tx - 0.8)}] [expr {min($y1, $ty - 0.8)}] \
                    [expr {max($x2, $tx + 0.8)}] [expr {max($y2, $ty + 0.8)}]]
    return [dict create cell $cell bounds $bounds \
                top [list $top_net {*}$top_point] bottom [list $bottom_net {*}$point]]
}

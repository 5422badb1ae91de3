# Resistor pairs

namespace eval resistors {
    # Space between the bars of a pair, in um
    variable gap 1.2

    # Reach of the metal1 aprons beyond the match pair heads, in um
    variable apron 2.1
}

# Draw a mirrored pair of rppd bars side by side, a on the left
#
# The node named first of each resistor is at the top when up is 1, at
# the bottom when up is 0, and a spread other than 0 sets the distance of
# each bar from the axis. Each end is taken up to metal3. Returns the cell
# and its ends as {net x y}.
proc resistors::pair {design cell group a b {up 1} {spread 0}} {
    variable gap
    draw::open $cell
    set sizes [dict get $design $group]
    set w [dict get $sizes width]
    set params [dict create w $w l [dict get $sizes length] bar 0 guard 0 doports 1]
    set x [expr {$spread > 0 ? $spread : ($gap + $w) / 2.0}]
    set ends {}

    # Place each bar and take its ends up
    foreach name [list $a $b] side {-1 1} {
        set placed [draw::device rppd $name $params [expr {$side * $x}] 0 [expr {$side > 0}]]
        lassign [draw::nets $name] first second
        lassign [dict get $placed labels R1] tx ty
        lassign [dict get $placed labels R2] bx by
        foreach net [expr {$up ? [list $first $second] : [list $second $first]}] ex [list $tx $bx] ey [list $ty $by] {
            terminal $ex $ey $w
            lappend ends [list $net $ex $ey]
        }
    }
    return [dict create cell $cell ends $ends]
}

# Take one end of a bar up to metal3
#
# A narrow bar leaves the generator's metal2 under its minimum area, so
# the end gets a pad of its own.
proc resistors::terminal {x y w} {
    set half [expr {max($w / 2.0 - 0.07, 0.25)}]
    draw::rect m2 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
    draw::via_at 2 $x $y [expr {2 * $half - 0.1}] 0.2
}

# Draw the match pair with its IF ends at the bottom, joined at IBIAS
#
# The generator leaves each head one row of poly contacts and one row of
# via1 cuts, and the via1 row alone is worth about 1.8 ohm. Each head
# therefore gets a metal1 apron with more via1 cuts under one metal2
# plate, and the two IBIAS heads share one apron and plate, so that the
# differential current crosses the pair without climbing above metal2.
# The strap carries a stack up to metal4 at the axis. Returns the cell,
# the IF plates as {net x y}, their half width and their bottom edge.
proc resistors::match {design} {
    variable gap
    variable apron
    draw::open match
    set sizes [dict get $design match]
    set w [dict get $sizes width]
    set params [dict create w $w l [dict get $sizes length] bar 0 guard 0 doports 1]
    set x [expr {($gap + $w) / 2.0}]

    # Match the head metal of the generator, which reaches 0.105 um beyond
    # the contact centre
    set half [expr {$w / 2.0 - 0.02}]
    set reach [expr {0.105 + $apron}]
    set plates {}
    foreach name {XR1 XR2} side {-1 1} {
        set cx [expr {$side * $x}]
        set placed [draw::device rppd $name $params $cx 0 [expr {$side > 0}]]
        lassign [draw::nets $name] if_net
        lassign [dict get $placed labels R1] - top
        lassign [dict get $placed labels R2] - bottom

        # Draw an apron with via1 cuts under a metal2 plate on each head
        #
        # The cuts start 0.4 um from the contact centre, 0.3 um clear of the
        # generator's own via1 row.
        foreach y [list $bottom $top] out {-1 1} {
            set outer [expr {$y + $out * $reach}]
            draw::rect m1 [expr {$cx - $half}] $y [expr {$cx + $half}] $outer
            draw::via 1 [expr {$cx - $half + 0.06}] [expr {$y + $out * 0.4}] \
                [expr {$cx + $half - 0.06}] [expr {$outer - $out * 0.06}] 0.0
            draw::rect m2 [expr {$cx - $half}] [expr {$y - $out * 0.15}] [expr {$cx + $half}] $outer
        }
        lappend plates [list $if_net $cx [expr {$bottom - $reach / 2.0}]]
        set strap [expr {$top + $reach / 2.0}]
        set edge [expr {$bottom - $reach}]
    }

    # Join the IBIAS heads across the gap and drop a stack at the axis
    set x2 [expr {$x + $half}]
    draw::rect m1 -$x2 [expr {$strap - $reach / 2.0}] $x2 [expr {$strap + $reach / 2.0}]
    draw::rect m2 -$x2 [expr {$strap - $reach / 2.0}] $x2 [expr {$strap + $reach / 2.0}]
    draw::stack 1 4 0 $strap
    return [dict create cell match plates $plates half $half bottom $edge]
}

# Draw the other three pairs, spread from the axis where asked
proc resistors::draw {design gate_spread lo_spread load_spread} {
    return [dict create \
        loads [pair $design loads load XR7 XR8 0 $load_spread] \
        gate_bias [pair $design gate_bias gate_bias XR3 XR4 1 $gate_spread] \
        lo_bias [pair $design lo_bias lo_bias XR5 XR6 0 $lo_spread]]
}

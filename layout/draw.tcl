# Layout drawing helpers

namespace eval draw {
    # Via name of each metal level
    variable vias {1 via1 2 via2 3 via3 4 via4 5 via5}

    # Spacing of wires and metal pad around vias, with margin over the deck, in um
    variable space 0.3
    variable pad 0.05

    # Cell being drawn, and the devices measured so far by cell name
    variable cell ""
    variable origins {}

    # Device table of the block being drawn, the mixer's when left empty
    variable devices {}
}

# Snap to the 5 nm grid
proc draw::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Set the box to a rectangle in um
proc draw::setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

# Paint one rectangle
proc draw::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a horizontal wire
proc draw::hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Paint a vertical wire
proc draw::vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Paint a via from metal n to metal n+1 with pads on both metals
proc draw::via {n x1 y1 x2 y2 {grow ""}} {
    variable vias
    variable pad
    if {$grow eq ""} {set grow $pad}
    set lower [expr {$n == 5 ? 0.0 : $grow}]

    # TopVia1 needs 0.42 um of TopMetal1 beyond its cut, which sits 0.1 um inside
    set upper [expr {$n == 5 ? 0.32 : $grow}]
    rect m$n [expr {$x1 - $lower}] [expr {$y1 - $lower}] [expr {$x2 + $lower}] [expr {$y2 + $lower}]
    rect m[expr {$n + 1}] [expr {$x1 - $upper}] [expr {$y1 - $upper}] [expr {$x2 + $upper}] [expr {$y2 + $upper}]
    rect [dict get $vias $n] $x1 $y1 $x2 $y2
}

# Paint a via centred on a point
proc draw::via_at {n x y {w 0.2} {h 0.2} {grow ""}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    via $n [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}] $grow
}

# Stack vias from metal a up to metal b on a point
#
# Pads of 0.4 um keep the metals between the vias over their minimum area.
proc draw::stack {a b x y {w 0.2} {h 0.2}} {
    for {set n $a} {$n < $b} {incr n} {
        if {$n == 5} {
            via_at $n $x $y [expr {max($w, 0.62)}] [expr {max($h, 0.62)}]
        } else {
            via_at $n $x $y $w $h 0.1
        }
    }
}

# Paint a Manhattan path: horizontal runs on metal3, vertical on metal4
#
# A via joins the two metals at every corner. The ends are left to the
# caller.
proc draw::path {width args} {
    set h [expr {$width / 2.0}]
    set last ""
    for {set i 0} {$i < [llength $args] - 2} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] xa ya xb yb
        if {$ya == $yb} {
            rect m3 [expr {min($xa, $xb) - $h}] [expr {$ya - $h}] [expr {max($xa, $xb) + $h}] [expr {$ya + $h}]
            set kind h
        } elseif {$xa == $xb} {
            rect m4 [expr {$xa - $h}] [expr {min($ya, $yb) - $h}] [expr {$xa + $h}] [expr {max($ya, $yb) + $h}]
            set kind v
        } else {
            error "path segment ($xa, $ya) to ($xb, $yb) is not Manhattan"
        }
        if {$last ne "" && $last ne $kind} {
            via_at 3 $xa $ya [expr {max(0.2, $width - 0.1)}] [expr {max(0.2, $width - 0.1)}]
        }
        set last $kind
    }
}

# Paint a substrate or well tap strip, kind p or n
proc draw::tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# Label a port on metal in the current cell
proc draw::pin {net layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    port $net index $index
}

# Open a cell for drawing
#
# Clear the selection first: a cell left selected by "select top cell"
# stays the answer of "cellname list self" after another cell is loaded.
proc draw::open {name} {
    variable cell
    select clear
    load $name
    select clear
    set cell $name
}

# Place a group cell with its origin at a point
proc draw::place {group name x y} {
    variable cell
    set parent $cell
    load $group
    select top cell
    lassign [box values] x1 y1
    open $parent
    box values 0 0 0 0
    getcell $group
    identify $name
    select cell $name
    move to [snap [expr {$x + $x1}]]um [snap [expr {$y + $y1}]]um
    select clear
}

# Place a generated device with its reference point at a point
#
# The reference point of a transistor is the centre of its channel, that
# of any other device the origin of its cell. The generator centres the
# bounding box of a transistor on its origin, which moves the channel off
# the origin when only one gate contact is drawn, so the channel is found
# from the first drain label. gencell puts the lower left corner of the
# cell at the box, so the device is moved afterwards. Returns the bounds
# and the terminal labels of the device as placed.
proc draw::device {kind name params x y {flip 0}} {
    variable origins
    variable cell
    set parent $cell
    box values 0 0 0 0
    set full [dict merge [sg13g2::${kind}_defaults] $params]
    magic::gencell sg13g2::$kind $name {*}$full
    set def [instance list celldef $name]

    # Measure each new device cell once
    if {![dict exists $origins $def]} {
        load $def
        select top cell
        set bounds [box values]
        if {[dict exists $full nf]} {
            set names [expr {[dict get $full nf] > 1 ? "D0" : "D"}]
        } elseif {$kind eq "rppd"} {
            set names {R1 R2}
        } else {
            set names {C1 C2}
        }
        set labels {}
        foreach label $names {
            findlabel $label
            dict set labels $label [lrange [box values] 0 1]
        }
        set reference {0 0}
        if {[dict exists $full nf]} {
            lassign [dict get $labels $names] lx ly
            set strips [dict get [mos_geometry $full] strips]
            set reference [list [expr {$lx - [lindex $strips 0]}] $ly]
        }
        dict set origins $def [list $bounds $reference $labels]
        open $parent
    }

    # Move it, mirrored if asked
    lassign [dict get $origins $def] bounds reference labels
    lassign $bounds x1 y1 x2 y2
    lassign $reference rx ry
    set sign [expr {$flip ? -1 : 1}]
    set ox [expr {$x - $sign * $rx}]
    set oy [expr {$y - $ry}]
    select cell $name
    if {$flip} {sideways}
    set llx [expr {$flip ? $ox - $x2 : $ox + $x1}]
    move to [snap $llx]um [snap [expr {$oy + $y1}]]um
    select clear
    set placed {}
    dict for {label point} $labels {
        lassign $point lx ly
        dict set placed $label [list [expr {$ox + $sign * $lx}] [expr {$oy + $ly}]]
    }
    return [dict create bounds [list $llx [expr {$oy + $y1}] [expr {$llx + $x2 - $x1}] [expr {$oy + $y2}]] \
                labels $placed]
}

# Group and nodes of a netlist instance
proc draw::lookup {name} {
    variable devices
    set table [expr {[llength $devices] ? $devices : $netlist::devices}]
    foreach {instance group nodes} $table {
        if {$instance eq $name} {return [list $group $nodes]}
    }
    error "no instance $name in the netlist writer"
}

# Nodes of a netlist instance: d g s b, the two ends, or top and bottom plate
proc draw::nets {name} {
    return [lindex [lookup $name] 1]
}

# Group of a netlist instance
proc draw::group {name} {
    return [lindex [lookup $name] 0]
}

# Gencell parameters of one unit of a transistor group
#
# On long gates the generator's source and drain vias reach to 0.15 um of
# its gate bar on metal2, under the 0.21 um spacing rule, so they are
# shortened to leave 0.25 um.
proc draw::mos_params {design group args} {
    set sizes [dict get $design $group]
    set w [dict get $sizes finger_width]
    set l [dict get $sizes length]
    set cover 100
    if {$l >= 0.42} {
        set cover [expr {min(100, int(floor(100.0 * ($w - 0.4) / ($w - 0.15))))}]
    }
    return [dict merge [dict create w $w l $l \
        nf [dict get $sizes fingers] m 1 guard 0 conn_gates 1 \
        topc 1 botc 1 viasrc $cover viadrn $cover viagate 100 doports 1] $args]
}

# Contact positions of a unit drawn by the generator, about its channel centre
#
# The generator spaces source and drain contacts by the gate length plus
# twice its gate-to-contact distance, and puts the gate contacts its
# gate-to-poly-contact distance beyond the channel. Its metal2 gate pads
# reach 0.145 um above and below their centre.
proc draw::mos_geometry {params} {
    set rules $sg13g2::ruleset
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set pitch [expr {$l + 2.0 * [dict get $rules gate_to_diffcont]}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {($k - $nf / 2.0) * $pitch}]
    }

    # Find the reach of the via strips, which the generator shortens on short gates
    set contact [expr {$w - 2.0 * [dict get $rules diff_surround]}]
    if {$l >= 0.42} {
        set reach [expr {($contact - 0.01) * [dict get $params viasrc] / 200.0}]
    } else {
        set reach [expr {($contact - 0.22) / 2.0}]
    }
    set gate [expr {$w / 2.0 + [dict get $rules gate_to_polycont]}]
    return [dict create strips $strips reach $reach gate $gate \
                top [expr {$gate + 0.145}] half [expr {$w / 2.0}]]
}

# Centre distance of neighbouring units in a row
proc draw::unit_pitch {params} {
    set strips [dict get [mos_geometry $params] strips]
    return [expr {[lindex $strips end] - [lindex $strips 0] + 1.0}]
}

# Nets of each contact strip of a unit: sources on even strips
proc draw::strip_nets {nf drain source} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    return $nets
}

# Centres of n units about x = 0, with a gap between the two halves
proc draw::row_positions {n pitch gap} {
    set xs {}
    set half [expr {$n / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set offset [expr {($i - $half + 0.5) * $pitch}]
        set side [expr {$i < $half ? -1 : 1}]
        if {$n % 2 && $i == ($n - 1) / 2} {set side 0}
        lappend xs [expr {$offset + $side * $gap / 2.0}]
    }
    return $xs
}

# Centres and height of n lanes that share a span, top first
proc draw::lane_centres {top bottom n {space ""}} {
    if {$space eq ""} {set space $draw::space}
    set height [expr {($top - $bottom - ($n - 1) * $space) / $n}]
    if {$height < 0.3} {
        error "lanes of [format %.2f $height] um: $n lanes do not fit in [format %.2f [expr {$top - $bottom}]] um"
    }
    set ys {}
    for {set i 0} {$i < $n} {incr i} {
        lappend ys [expr {$top - $height / 2.0 - $i * ($height + $space)}]
    }
    return [list $ys $height]
}

# Net of a lane at x, given its nets between twist points
proc draw::lane_net {nets twists x} {
    set i 0
    foreach t $twists {
        if {$x > $t} {incr i}
    }
    return [lindex $nets [expr {min($i, [llength $nets] - 1)}]]
}

# Draw lanes on metal3 from x1 to x2, crossing pairs at each twist
#
# Each lane is a list of nets, one more than the twists. Where two
# neighbouring lanes swap their nets at a twist, one net hops over the
# other on metal4 while the other jogs across on metal3. Right of x = 0
# the crossing is drawn mirrored, so that twists at -t and t are mirror
# images.
proc draw::lanes {ys height lanes twists x1 x2} {
    variable space
    set jog 0.3
    set hop [expr {0.15 + $space + $jog / 2.0}]
    set count [llength $lanes]
    set cuts [lrepeat $count {}]

    # Find the swaps at each twist
    set crossings {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set upper [lindex $lanes $i]
        set lower [lindex $lanes [expr {$i + 1}]]
        for {set k 0} {$k < [llength $twists]} {incr k} {
            set a [lindex $upper $k]
            set b [lindex $lower $k]
            if {$a ne $b && [lindex $upper $k+1] eq $b && [lindex $lower $k+1] eq $a} {
                lappend crossings [list $i [lindex $twists $k]]
            }
        }
    }

    # Cut each lane where it crosses
    foreach crossing $crossings {
        lassign $crossing i t
        set side [expr {$t > 0 ? -1 : 1}]
        set upper [lindex $cuts $i]
        lappend upper [lsort -real [list [expr {$t - $side * $hop}] [expr {$t - $side * $jog / 2.0}]]]
        lset cuts $i $upper
        set lower [lindex $cuts [expr {$i + 1}]]
        lappend lower [lsort -real [list [expr {$t + $side * $jog / 2.0}] [expr {$t + $side * $hop}]]]
        lset cuts [expr {$i + 1}] $lower
    }

    # Paint the lanes between their cuts
    for {set i 0} {$i < $count} {incr i} {
        set y [lindex $ys $i]
        set start $x1
        foreach cut [lsort -real -index 0 [lindex $cuts $i]] {
            lassign $cut a b
            hwire m3 $start $a $y $height
            set start $b
        }
        hwire m3 $start $x2 $y $height
    }

    # Draw each crossing
    set cut [expr {max(0.2, $height - 0.1)}]
    foreach crossing $crossings {
        lassign $crossing i t
        set side [expr {$t > 0 ? -1 : 1}]
        set y1 [lindex $ys $i]
        set y2 [lindex $ys [expr {$i + 1}]]
        vwire m3 $t $y2 $y1 $jog
        via_at 3 [expr {$t - $side * $hop}] $y1 0.2 $cut
        via_at 3 [expr {$t + $side * $hop}] $y2 0.2 $cut
        hwire m4 [expr {$t - $hop - 0.15}] [expr {$t + $hop + 0.15}] $y1 0.3
        vwire m4 [expr {$t + $side * $hop}] $y2 $y1 0.3
    }
}

# Draw a row of transistor units with lanes over it
#
# The spec holds: kind, params, y, units (each {name gate drain source x}),
# lanes (nets of the lanes over the channel, top first) with lane_twists,
# gates (nets of the gate lanes above the row, bottom first) with
# gate_twists, the lane ends x1 and x2, and optionally lane_space and
# gate_space between the lanes of each kind. Optional drains (nets of the
# lanes below the row, top first) with drain_twists and drain_space take
# the strips of their nets on metal2 stubs down, so that no lane over the
# channel carries them. A unit whose gate, drain and source are one net is
# a dummy: its gate is tied to an outer strip.
proc draw::row {spec} {
    variable space
    set spec [dict merge [dict create lane_space $space gate_space $space \
        drains {} drain_twists {} drain_space $space] $spec]
    dict with spec {}
    set geometry [mos_geometry $params]
    set nf [dict get $params nf]
    set strips [dict get $geometry strips]
    set reach [dict get $geometry reach]
    set gate [dict get $geometry gate]

    # A narrow finger drawn without vias on its strips leaves them on metal1
    set bare [expr {[dict exists $params viasrc] && [dict get $params viasrc] == 0}]

    # Place the units
    foreach unit $units {
        lassign $unit name g d s x
        device $kind $name $params $x $y
    }

    # Draw the lanes over the channel
    set lane_ys {}
    set lane_height 0
    if {[llength $lanes]} {
        lassign [lane_centres [expr {$y + $reach}] [expr {$y - $reach}] [llength $lanes] $lane_space] lane_ys lane_height
        draw::lanes $lane_ys $lane_height $lanes $lane_twists $x1 $x2
    }

    # Draw the gate lanes above the row
    set gate_height 0.4
    set gate_ys {}
    set base [expr {$y + [dict get $geometry top] + $space + $gate_height / 2.0}]
    for {set i 0} {$i < [llength $gates]} {incr i} {
        lappend gate_ys [expr {$base + $i * ($gate_height + $gate_space)}]
    }
    if {[llength $gates]} {
        draw::lanes [lreverse $gate_ys] $gate_height [lreverse $gates] $gate_twists $x1 $x2
    }

    # Draw the drain lanes below the row
    set drain_height 0.4
    set drain_ys {}
    set base [expr {$y - [dict get $geometry top] - $space - $drain_height / 2.0}]
    for {set i 0} {$i < [llength $drains]} {incr i} {
        lappend drain_ys [expr {$base - $i * ($drain_height + $drain_space)}]
    }
    if {[llength $drains]} {
        draw::lanes $drain_ys $drain_height $drains $drain_twists $x1 $x2
    }

    foreach unit $units {
        lassign $unit name g d s x

        # Drop each strip onto the lane of its net, over the channel or below
        foreach offset $strips net [strip_nets $nf $d $s] {
            set sx [expr {$x + $offset}]
            set found 0
            foreach ly $lane_ys nets $lanes {
                if {[lane_net $nets $lane_twists $sx] eq $net} {
                    set hh [expr {$lane_height / 2.0 - 0.05}]
                    rect via2 [expr {$sx - 0.1}] [expr {$ly - $hh}] [expr {$sx + 0.1}] [expr {$ly + $hh}]
                    set found 1
                }
            }
            foreach ly $drain_ys nets $drains {
                if {!$found && [lane_net $nets $drain_twists $sx] eq $net} {
                    set hh [expr {$drain_height / 2.0 - 0.05}]
                    if {$bare} {
                        rect m1 [expr {$sx - 0.1}] [expr {$ly - 0.15}] [expr {$sx + 0.1}] $y
                        via_at 1 $sx $ly 0.2 0.4
                        via_at 2 $sx $ly
                    } else {
                        rect m2 [expr {$sx - 0.1}] [expr {$ly - $hh - 0.05}] [expr {$sx + 0.1}] [expr {$y - $reach}]
                        rect via2 [expr {$sx - 0.1}] [expr {$ly - $hh}] [expr {$sx + 0.1}] [expr {$ly + $hh}]
                    }
                    set found 1
                }
            }
            if {!$found} {error "$name: no lane carries $net at x = $sx"}
        }

        # Cover the gate contacts on metal2
        #
        # On a narrow finger the generator stretches the strips' metal2 to
        # its least area, so the cover starts 0.21 um above them and takes
        # the gate contacts through the generator's own metal2 pads.
        set gy [expr {$y + $gate}]
        set cover [expr {$bare ? $gy - 0.145 : max($gy - 0.145, $y + max($reach + 0.045, 0.185) + 0.21)}]
        rect m2 [expr {$x + [lindex $strips 0]}] $cover \
            [expr {$x + [lindex $strips end]}] [expr {$gy + 0.3}]

        # Tie a dummy gate to its first strip on metal1
        if {$g eq $d && $g eq $s} {
            set sx [expr {$x + [lindex $strips 0]}]
            rect m1 [expr {$sx - 0.13}] [expr {$y + [dict get $geometry half] - 0.3}] \
                [expr {$sx + 0.13}] [expr {$gy + 0.105}]
            continue
        }

        # Run a stub from any other gate to its gate lane
        set found 0
        foreach ly $gate_ys nets $gates {
            if {[lane_net $nets $gate_twists $x] eq $g} {
                set hh [expr {$gate_height / 2.0}]
                rect m2 [expr {$x - 0.15}] $cover [expr {$x + 0.15}] [expr {$ly + $hh}]
                rect via2 [expr {$x - 0.1}] [expr {$ly - $hh + 0.05}] [expr {$x + 0.1}] [expr {$ly + $hh - 0.05}]
                set found 1
                break
            }
        }
        if {!$found} {error "$name: no gate lane carries $g at x = $x"}
    }
    set top [expr {[llength $gate_ys] ? [lindex $gate_ys end] + $gate_height / 2.0 : $y + [dict get $geometry top]}]
    set bottom [expr {[llength $drain_ys] ? [lindex $drain_ys end] - $drain_height / 2.0 : $y - [dict get $geometry top]}]
    return [dict create lanes $lane_ys lane_height $lane_height gates $gate_ys \
                gate_height $gate_height drains $drain_ys drain_height $drain_height top $top bottom $bottom]
}

# Split n pairs into rows of at most the given width
proc draw::pair_rows {pairs pitch width} {
    set rows [expr {max(1, int(ceil(2.0 * $pairs * $pitch / $width)))}]
    set counts {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend counts [expr {$pairs / $rows + ($r < $pairs % $rows)}]
    }
    return $counts
}

# Inner edge of the trunks of a pair array
proc draw::pair_edge {params units width gap} {
    set pitch [unit_pitch $params]
    set counts [pair_rows $units $pitch $width]
    set xs [row_positions [expr {2 * [tcl::mathfunc::max {*}$counts] + 2}] $pitch $gap]
    return [expr {[lindex $xs end] + [lindex [dict get [mos_geometry $params] strips] end] + 0.3}]
}

# Draw an interdigitated pair with dummies at both row ends
#
# The spec holds: kind, params, units (per device), a and b (the two
# instances), rail (the net of the sources and dummies), tap (p or n),
# width (the widest row), gap (the centre gap), edge (the least inner
# edge of the trunks) and optionally gate_space. Each row alternates units
# of a and b, starting with a on even rows, so that the two devices are
# mirror images about x = 0 with their nets exchanged. Drains and gates run
# on lane pairs that cross at x = 0, and each net leaves on its own side: a
# on the left. Returns the trunks {net x y1 y2}, the rows, the tap strips
# and the extent.
proc draw::pair_array {spec} {
    variable space
    variable cell
    set spec [dict merge [dict create gate_space $space] $spec]
    dict with spec {}
    set geometry [mos_geometry $params]
    set strips [dict get $geometry strips]
    set top [dict get $geometry top]
    set pitch [unit_pitch $params]
    set pairs $units
    lassign [nets $a] drain_a gate_a
    lassign [nets $b] drain_b gate_b
    set counts [pair_rows $pairs $pitch $width]
    puts "$cell: $a and $b in rows of [join $counts {, }] pairs"

    # Find the trunks on each side, innermost first
    set edge [expr {max([pair_edge $params $units $width $gap], $edge)}]
    set trunk_width 0.6
    set step [expr {$trunk_width + 2 * $space}]
    set left [list $drain_a $gate_a $rail]
    set right [list $drain_b $gate_b $rail]
    set trunk_x {}
    for {set i 0} {$i < 3} {incr i} {
        lappend trunk_x [expr {$edge + $space + $trunk_width / 2.0 + $i * $step}]
    }

    # Choose lanes over the channel top first, gate lanes bottom first
    #
    # The net that leaves the upper lane of a pair hops over the other at
    # the crossing, so the pairs are swapped on odd rows to share the hops.
    set lane_sets [list \
        [list [list [list $rail] [list $drain_a $drain_b] [list $drain_b $drain_a]] \
              [list [list $gate_b $gate_a] [list $gate_a $gate_b]]] \
        [list [list [list $rail] [list $drain_b $drain_a] [list $drain_a $drain_b]] \
              [list [list $gate_a $gate_b] [list $gate_b $gate_a]]]]

    # Draw the rows from the bottom up, with a tap strip below and above
    set row_pitch [expr {2 * $top + 2 * 0.4 + 3 * $space + $gate_space}]
    set y [expr {$top + 1.0}]
    set taps [list 0.0]
    set count {}
    set rows {}
    foreach n $counts r [lsearch -all -regexp $counts .] {
        set order {}
        for {set i 0} {$i < $n} {incr i} {
            lappend order {*}[expr {$r % 2 ? [list $b $a] : [list $a $b]}]
        }
        lassign [lindex $lane_sets [expr {$r % 2}]] lanes gates
        set row_xs [row_positions [expr {2 * $n + 2}] $pitch $gap]
        set units {}
        lappend units [list dummy_${r}_l $rail $rail $rail [lindex $row_xs 0]]
        foreach name $order x [lrange $row_xs 1 end-1] {
            lassign [nets $name] d g s
            dict incr count $name
            lappend units [list ${name}_[dict get $count $name] $g $d $s $x]
        }
        lappend units [list dummy_${r}_r $rail $rail $rail [lindex $row_xs end]]
        set end [expr {[lindex $row_xs end] + [lindex $strips end] + 0.3}]
        set row [row [dict create kind $kind params $params y $y units $units \
            lanes $lanes lane_twists 0 gates $gates gate_twists 0 gate_space $gate_space \
            x1 -$end x2 $end]]
        lappend rows [dict merge $row [dict create lane_nets $lanes gate_nets $gates]]

        # Run each lane out to its trunk
        foreach ly [dict get $row lanes] nets $lanes {
            exit_lane $ly [dict get $row lane_height] $nets $left $right $trunk_x $end
        }
        foreach ly [dict get $row gates] nets $gates {
            exit_lane $ly [dict get $row gate_height] $nets $left $right $trunk_x $end
        }
        set last [dict get $row top]
        set y [expr {$y + $row_pitch}]
    }
    set top_tap [expr {$last + 1.0}]
    lappend taps $top_tap

    # Tie each tap strip to the rail trunks
    set outer [lindex $trunk_x end]
    foreach ty $taps {
        tap $tap [expr {-$outer - 0.3}] [expr {$ty - 0.15}] [expr {$outer + 0.3}] [expr {$ty + 0.15}]
        foreach x [list [expr {-$outer}] $outer] {
            stack 1 4 $x $ty
        }
    }

    # Draw the trunks
    set y1 -0.5
    set y2 [expr {$top_tap + 0.5}]
    set trunks {}
    foreach x $trunk_x l $left r $right {
        vwire m4 [expr {-$x}] $y1 $y2 $trunk_width
        vwire m4 $x $y1 $y2 $trunk_width
        lappend trunks [list $l [expr {-$x}] $y1 $y2] [list $r $x $y1 $y2]
    }
    return [dict create trunks $trunks rows $rows taps $taps top $y2 bottom $y1]
}

# Extend a lane from the row end at +-end to the trunk of its net on each side
proc draw::exit_lane {y height nets left right trunk_x end} {
    foreach side {-1 1} net [list [lindex $nets 0] [lindex $nets end]] names [list $left $right] {
        set i [lsearch $names $net]
        if {$i < 0} continue
        set x [expr {$side * [lindex $trunk_x $i]}]
        hwire m3 [expr {$x + $side * 0.3}] [expr {$side * ($end - 0.1)}] $y $height
        via_at 3 $x $y 0.2 [expr {max(0.2, $height - 0.1)}]
    }
}

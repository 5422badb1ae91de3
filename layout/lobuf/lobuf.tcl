# LO buffer layout

# Load the sizes reader, the buffer's device table and the groups
set here [file dirname [file normalize [info script]]]
set shared [file dirname $here]
set root [file dirname $shared]
foreach part {design netlist blocks} {
    source [file join $root corbleed lib $part.tcl]
}
source [file join $root corbleed lib blocks lobuf.tcl]
foreach part {draw resistors capacitors} {
    source [file join $shared $part.tcl]
}
foreach part {stage references} {
    source [file join $here $part.tcl]
}
set draw::devices $lobuf::devices

namespace eval buffer {
    # Width of the substrate ring, and the space between the groups, in um
    variable ring_width 1.2
    variable channel 1.5
}

# Points of one net, or the one on a side (-1 left, 1 right)
proc buffer::find {points net {side 0}} {
    set found {}
    foreach point $points {
        lassign $point name x y
        if {$name eq $net && ($side == 0 || $side * $x > 0)} {
            lappend found [list $x $y]
        }
    }
    if {![llength $found]} {error "no point of $net on side $side"}
    return [lindex $found 0]
}

# Shift a list of {net x y} points
proc buffer::shift {points dx dy} {
    set moved {}
    foreach point $points {
        lassign $point net x y
        lappend moved [list $net [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $moved
}

# Lane of a stage that carries a net out to its side
proc buffer::lane {stage net} {
    foreach lane [dict get $stage lanes] {
        if {[lindex $lane 0] eq $net} {return [lrange $lane 1 end]}
    }
    error "no lane of $net"
}

# Draw the whole block
proc buffer::draw {design} {
    variable ring_width
    variable channel
    set space $draw::space

    # Build the stages to one half width, so that their trunks line up
    # with each other and their VTG trunk on the right with the spine of
    # the references
    set references [references::draw $design]
    set x_vtg [lindex [lsearch -inline -index 0 [dict get $references spines] VTG] 1]
    set half [expr {$x_vtg - [lindex [stage::trunk_x 0] end]}]
    foreach k {1 2 3} {
        set half [expr {max($half, [stage::half_width $design $k])}]
    }
    if {abs([lindex [stage::trunk_x $half] end] - $x_vtg) > 0.001} {
        error "the stages are wider than the references, so their VTG trunk misses the spine"
    }
    foreach k {1 2 3} {
        dict set stages $k [stage::draw $design $k $half]
    }
    set x_trunks [expr {[lindex [dict get $stages 3 trunks] end 1] + 0.3}]

    # Build the loads, the coupling and the output capacitors
    set x_load [expr {$x_trunks + 0.7 + 1.0}]
    set loads [dict create \
        1 [resistors::pair $design loads1 load1 XRL1P XRL1N 1 $x_load] \
        2 [resistors::pair $design loads2 load2 XRL2N XRL2P 1 $x_load] \
        3 [resistors::pair $design loads3 load3 XRL3P XRL3N 1 $x_load]]
    set caps [dict create]
    foreach {name top bottom} {XC12P w e XC12N e w XC23N w e XC23P e w XCOP s n XCON s n} {
        dict set caps $name [capacitors::cap $design cap_[string tolower $name] $name $top $bottom]
    }

    # Stack the output capacitors, then stage 3, 2 and 1 from the bottom up
    lassign [dict get $caps XCOP bounds] cx1 cy1 cx2 cy2
    set y_out [expr {$ring_width + 0.5 - $cy1}]
    set x_out [expr {-$cx2 - 0.7}]
    set y_stage3 [expr {$y_out + $cy2 + 1.0 + 0.5}]
    set y_stage2 [expr {$y_stage3 + [dict get $stages 3 top] + $channel + 0.5}]
    set y_stage1 [expr {$y_stage2 + [dict get $stages 2 top] + $channel + 0.5}]
    set y_stages [dict create 1 $y_stage1 2 $y_stage2 3 $y_stage3]

    draw::open lobuf
    foreach k {1 2 3} {
        draw::place stage$k stage$k 0 [dict get $y_stages $k]
    }
    draw::place cap_xcop cap_xcop $x_out $y_out
    draw::place cap_xcon cap_xcon [expr {-$x_out}] $y_out

    # Put the references above stage 1, clear of its loads
    set load_top [expr {$y_stage1 + [lindex [lane [dict get $stages 1] X1P] 0] + 2 * [lindex [dict get $loads 1 ends] 0 2]}]
    set y_references [expr {max($y_stage1 + [dict get $stages 1 top], $load_top) + $channel + 0.5}]
    draw::place references references 0 $y_references

    # Place each stage's loads with their drain ends on its drain lanes
    foreach k {1 2 3} a {XRL1P XRL2N XRL3P} {
        set ends [dict get $loads $k ends]
        lassign [draw::nets $a] - drain
        lassign [find $ends $drain -1] - ye
        set y [expr {[dict get $y_stages $k] + [lindex [lane [dict get $stages $k] $drain] 0] - $ye}]
        dict set loads $k y $y
        draw::place loads$k loads$k 0 $y
    }

    # Put each coupling capacitor below the gate lanes of the stage whose
    # drains it takes, so that no gate lane passes under its bottom plate,
    # with its bottom plate on the side of the core
    set x_caps [expr {$x_load + 1.0 + 0.8}]
    foreach {k left right} {1 XC12P XC12N 2 XC23N XC23P} {
        lassign [draw::nets [dict get $stages $k a]] - gate
        set y_gate [expr {[dict get $y_stages $k] + [lindex [lane [dict get $stages $k] $gate] 0]}]
        foreach name [list $left $right] side {-1 1} {
            lassign [dict get $caps $name bounds] bx1 - bx2 by2
            set x [expr {$side < 0 ? -$x_caps - $bx2 : $x_caps - $bx1}]
            set y [expr {$y_gate - 0.6 - $by2}]
            draw::place cap_[string tolower $name] cap_[string tolower $name] $x $y
            dict set caps $name at [list $x $y]
        }
    }

    # Run each drain lane out past its load to its capacitor's bottom plate
    foreach k {1 2 3} {
        set stage [dict get $stages $k]
        set y0 [dict get $y_stages $k]
        foreach name [list [dict get $stage a] [dict get $stage b]] side {-1 1} {
            lassign [draw::nets $name] drain gate
            lassign [lane $stage $drain] ly height end
            set y [expr {$y0 + $ly}]
            if {$k < 3} {
                set cap [capacitor_of $caps $drain]
                lassign [dict get $caps $cap at] cx cy
                lassign [dict get $caps $cap bottom] - bx by
                set x [expr {$cx + $bx}]
                draw::hwire m3 $end $x $y $height
                draw::via_at 3 $x $y 0.2 [expr {$height - 0.1}]
                draw::vwire m4 $x [expr {min($y, $cy + $by) - 0.2}] [expr {max($y, $cy + $by) + 0.2}] 0.4
            } else {
                set cap [capacitor_of $caps $drain]
                lassign [dict get $caps $cap bottom] - bx by
                set x [expr {$side * abs($x_out) + $bx}]
                draw::hwire m3 $end [expr {$side * ($x_load + 0.5)}] $y $height
                draw::vwire m4 $x [expr {$y_out + $by}] [expr {$y + 0.2}] 0.4
                draw::via_at 3 $x $y 0.2 [expr {$height - 0.1}]
            }
        }
    }

    # Put the gate feeds in columns beyond the coupling capacitors: stage 2
    # innermost and stage 3 next, both rising from their gate lanes, and
    # stage 1 falling from its gate lanes
    set x_feeds 0
    dict for {name cap} $caps {
        if {[dict exists $cap at]} {
            lassign [dict get $cap at] cx
            lassign [dict get $cap bounds] bx1 - bx2
            set x_feeds [expr {max($x_feeds, abs($cx) + max(abs($bx1), abs($bx2)))}]
        }
    }
    set x_feeds [expr {$x_feeds + 1.0}]
    set pitch [expr {[dict get $design gate_feed width] + $resistors::gap}]
    set feeds [dict create]
    foreach k {2 3 1} column {0 1 2} up {0 0 1} {
        set stage [dict get $stages $k]
        lassign [draw::nets [dict get $stage a]] - gate_a
        lassign [draw::nets [dict get $stage b]] - gate_b
        set names {}
        foreach gate [list $gate_a $gate_b] {
            foreach {name group nodes} $draw::devices {
                if {$group eq "gate_feed" && [lindex $nodes 0] eq $gate} {lappend names $name}
            }
        }
        set x [expr {$x_feeds + 0.25 + $column * $pitch}]
        set pair [resistors::pair $design feeds$k gate_feed {*}$names $up $x]
        lassign [find [dict get $pair ends] $gate_a -1] - ye
        set y [expr {[dict get $y_stages $k] + [lindex [lane $stage $gate_a] 0] - $ye}]
        draw::open lobuf
        draw::place feeds$k feeds$k 0 $y
        dict set feeds $k [dict merge $pair [dict create x $x ends [shift [dict get $pair ends] 0 $y]]]
    }

    # Run each gate lane out past its coupling capacitor to its gate feed
    foreach k {1 2 3} {
        set stage [dict get $stages $k]
        set y0 [dict get $y_stages $k]
        foreach name [list [dict get $stage a] [dict get $stage b]] side {-1 1} {
            lassign [draw::nets $name] drain gate
            lassign [lane $stage $gate] ly height end
            set y [expr {$y0 + $ly}]
            lassign [find [dict get $feeds $k ends] $gate $side] xf yf
            draw::hwire m3 $end $xf $y $height
            if {$k > 1} {
                set cap [top_of $caps $gate]
                lassign [dict get $caps $cap at] cx cy
                lassign [dict get $caps $cap top] - tx ty
                set x [expr {$cx + $tx}]
                draw::vwire m4 $x [expr {$y - 0.2}] [expr {$cy + $ty}] 0.4
                draw::via_at 3 $x $y 0.2 [expr {$height - 0.1}]
            }
        }
    }

    # Join the VTG and VSS trunks of the stages across the channels, and
    # the VTG trunk of stage 1 to its spine in the references
    set trunk_x [stage::trunk_x $half]
    set x_vss [lindex $trunk_x 1]
    foreach {lower upper} {3 2 2 1} {
        set y1 [expr {[dict get $y_stages $lower] + [dict get $stages $lower top]}]
        set y2 [expr {[dict get $y_stages $upper] + [dict get $stages $upper bottom]}]
        foreach side {-1 1} {
            draw::vwire m4 [expr {$side * $x_vtg}] [expr {$y1 - 0.5}] [expr {$y2 + 0.5}] 0.6
            draw::vwire m4 [expr {$side * $x_vss}] [expr {$y1 - 0.5}] [expr {$y2 + 0.5}] 0.6
        }
    }
    draw::vwire m4 $x_vtg [expr {[dict get $y_stages 1] + [dict get $stages 1 top] - 0.5}] [expr {$y_references + 0.5}] 0.6
    set y_refs_top [expr {$y_references + [dict get $references top]}]

    # Collect the wires that rise to the tracks above the references, each
    # as net, x, bottom and width
    set risers {}
    foreach spine [dict get $references spines] {
        lassign $spine net x - y2
        if {$net ni {AT}} {
            lappend risers [list $net $x [expr {$y_references + $y2 - 0.5}] 0.6]
        }
    }

    # Supply the loads from a VDD column on each side
    set x_vdd [expr {$x_load + 0.75}]
    foreach k {1 2 3} {
        set ends [shift [dict get $loads $k ends] 0 [dict get $loads $k y]]
        foreach side {-1 1} {
            lassign [find $ends VDD $side] xl yl
            set x [expr {$side * $x_vdd}]
            draw::hwire m3 $xl [expr {$x + $side * 0.25}] $yl 0.4
            draw::via_at 3 $x $yl
            if {$k == 3} {
                lappend risers [list VDD $x [expr {$yl - 0.3}] 0.5]
            }
        }
    }

    # Draw the lifts left of the references, their VB ends at the top
    set lifts [references::lifts $design]
    draw::open lobuf
    set x_lifts [expr {-$x_vdd - 1.2 - [dict get $lifts right]}]
    set y_lifts [expr {$y_refs_top - 0.6 - [dict get $lifts top]}]
    draw::place lifts lifts $x_lifts $y_lifts
    foreach end [shift [dict get $lifts ends] $x_lifts $y_lifts] {
        lassign $end net x y
        lappend risers [list $net $x $y 0.4]
    }

    # Put XCB2 left of the lifts and XCB3 right of the VDD column, their
    # VB tabs outward and their bottom plates to the VSS track
    set side_caps {}
    foreach {name side} {XCB2 -1 XCB3 1} {
        set cap [capacitors::cap $design cap_[string tolower $name] $name [expr {$side < 0 ? "w" : "e"}] n]
        draw::open lobuf
        lassign [dict get $cap bounds] bx1 by1 bx2 by2
        if {$side < 0} {
            set x [expr {$x_lifts + [dict get $lifts left] - 1.2 - $bx2}]
        } else {
            set x [expr {$x_vdd + 1.2 - $bx1}]
        }
        set y [expr {$y_refs_top - 0.6 - $by2 - 1.0}]
        draw::place [dict get $cap cell] [dict get $cap cell] $x $y
        dict set side_caps $name [dict merge $cap [dict create at [list $x $y]]]
        lassign [dict get $cap bottom] - px py
        lappend risers [list VSS [expr {$x + $px}] [expr {$y + $py}] 0.4]
    }

    # Put XCGND1 at the bottom left and XCIN at the bottom right, beside
    # the output capacitors
    set ground [capacitors::cap $design cap_xcgnd1 XCGND w s]
    set input [capacitors::cap $design cap_xcin XCIN e s]
    draw::open lobuf
    set widths {}
    foreach cap [list $ground $input] {
        lassign [dict get $cap bounds] bx1 by1 bx2 by2
        lappend widths [expr {$bx2 - $bx1}]
    }
    lassign $widths ground_width input_width

    # Find the columns beyond the feeds and the side capacitors: VB1, VB2,
    # VB3, then G1. XCGND1 and XCIN hang from the G1 columns, and reach
    # 0.8 um less than their width inside them, so the columns also leave
    # 1 um beside XCOP and 6.5 um beside XCON for the termination.
    set x_outputs [expr {$cx2 - $cx1 + 0.7}]
    lassign [dict get $side_caps XCB2 at] xb2
    lassign [dict get $side_caps XCB3 at] xb3
    set x_columns [expr {max($x_feeds + 3 * $pitch,
                             abs($xb2 + [lindex [dict get $side_caps XCB2 bounds] 0]),
                             $xb3 + [lindex [dict get $side_caps XCB3 bounds] 2],
                             $x_outputs + 1.0 + $ground_width - 0.8 - 4.9,
                             $x_outputs + 6.5 + $input_width - 0.8 - 4.9) + 1.0}]
    set columns {}
    foreach net {VB1 VB2 VB3 G1} i {0 1 2 3} {
        dict set columns $net [expr {$x_columns + 0.3 + $i * 1.2}]
    }
    set x_ring [expr {[dict get $columns G1] + 1.0}]
    set edge_x [expr {$x_ring + $ring_width}]

    # Take each feed's VB end out to its column on both sides
    foreach k {1 2 3} {
        foreach side {-1 1} {
            lassign [find [dict get $feeds $k ends] VB$k $side] xf yf
            set x [expr {$side * [dict get $columns VB$k]}]
            draw::hwire m3 $xf [expr {$x + $side * 0.3}] $yf 0.4
            draw::via_at 3 $x $yf
            lappend risers [list VB$k $x [expr {$yf - 0.3}] 0.6]
        }
    }

    # Place XCGND1 and XCIN with their tabs on the G1 columns
    set y_bottom [expr {$ring_width + 0.8}]
    foreach cap [list $ground $input] side {-1 1} gate {G1N G1P} {
        lassign [dict get $cap bounds] bx1 by1 bx2 by2
        lassign [dict get $cap top] - tx ty
        set x [expr {$side * [dict get $columns G1] - $tx}]
        set y [expr {$y_bottom - $by1}]
        draw::place [dict get $cap cell] [dict get $cap cell] $x $y
        dict set bottom_caps $gate [list $x $y]
        set stage [dict get $stages 1]
        lassign [lane $stage $gate] ly height
        set yl [expr {[dict get $y_stages 1] + $ly}]
        lassign [find [dict get $feeds 1 ends] $gate $side] xf
        set xg [expr {$side * [dict get $columns G1]}]
        draw::hwire m3 $xf [expr {$xg + $side * 0.3}] $yl $height
        draw::via_at 3 $xg $yl 0.2 [expr {$height - 0.1}]
        draw::vwire m4 $xg [expr {$y + $ty}] [expr {$yl + 0.3}] 0.6
        if {$gate eq "G1N"} {
            lappend risers [list G1N $xg [expr {$yl - 0.3}] 0.6]
        }
    }

    # Tie XCGND1's bottom plate down to the ring
    lassign [dict get $bottom_caps G1N] x y
    lassign [dict get $ground bottom] - px py
    draw::stack 1 4 [expr {$x + $px}] [expr {$y + $py}] 1.8 0.2
    draw::vwire m1 [expr {$x + $px}] 0.6 [expr {$y + $py}] 1.8

    # Put the termination between XCON and XCIN on the ring
    lassign [dict get $bottom_caps G1P] xin yin
    set x_inner [expr {$xin + [lindex [dict get $input bounds] 0]}]
    set x_outer $x_outputs
    if {$x_inner - $x_outer < 6.0} {error "no room for the termination between XCON and XCIN"}
    draw::open termination
    set placed [draw::device rppd XRT [dict create w [dict get $design termination width] \
        l [dict get $design termination length] bar 0 guard 0 doports 1] 0 0]
    lassign [dict get $placed bounds] rx1 ry1 rx2 ry2
    lassign [dict get $placed labels R1] tx ty
    lassign [dict get $placed labels R2] bx by
    resistors::terminal $tx $ty [dict get $design termination width]
    draw::open lobuf
    set x_term [expr {($x_inner + $x_outer) / 2.0}]
    set y_term [expr {$ring_width + 1.5 - $ry1}]
    draw::place termination termination $x_term $y_term

    # Join the termination to LOIN and the ring
    lassign [dict get $input bottom] - px py
    set x_loin [expr {$xin + $px}]
    set y_loin [expr {$yin + $py}]
    draw::vwire m4 $x_loin 0 [expr {max($y_loin, $y_term + $ty) + 0.3}] 0.6
    draw::hwire m3 [expr {$x_term + $tx}] [expr {$x_loin + 0.3}] [expr {$y_term + $ty}] 0.4
    draw::via_at 3 $x_loin [expr {$y_term + $ty}]
    draw::vwire m1 [expr {$x_term + $bx}] 0.6 [expr {$y_term + $by}] 2.0
    dict set ports LOIN [list $x_loin 0 m4]

    # Carry the outputs down to their ports
    foreach name {XCOP XCON} side {-1 1} net {LOP LON} {
        lassign [dict get $caps $name top] - tx ty
        set x [expr {$side * abs($x_out) + $tx}]
        draw::vwire m4 $x 0 [expr {$y_out + $ty + 0.2}] 0.6
        dict set ports $net [list $x 0 m4]
    }

    # Tie the bottom tap of stage 3 to the ring
    set y_tap [expr {[dict get $y_stages 3]}]
    foreach side {-1 1} {
        draw::hwire m1 [expr {$side * $x_vss}] [expr {$side * ($x_ring + 0.6)}] $y_tap 0.3
    }

    # Stack the tracks above the references
    #
    # The capacitors above drop onto G1N, VB1, VTG, VBP, VDD and VSS, so
    # those tracks come last and their drops pass over the lower tracks
    # only. VBP sits above VTG because XCBP's drop lies over the VTG spine.
    set order {VR1 VR2 VR3 IBIAS VB2 VB3 G1N VB1 VTG VBP VDD VSS}
    set tracks {}
    set y [expr {$y_refs_top + 1.2}]
    foreach net $order {
        dict set tracks $net $y
        set y [expr {$y + 1.2}]
    }
    set y_row [expr {$y + 0.3}]

    # Line up XCGND2, XCTG, XCBP and XCB1 above the tracks, tabs down
    set row {}
    set width 0
    foreach {name cell bottom} {XCGND cap_xcgnd2 e XCTG cap_xctg w XCBP cap_xcbp e XCB1 cap_xcb1 w} {
        set cap [capacitors::cap $design $cell $name s $bottom]
        lappend row $cap
        lassign [dict get $cap bounds] bx1 by1 bx2 by2
        set width [expr {$width + $bx2 - $bx1}]
    }
    set gap 1.5
    set x [expr {-($width + 3 * $gap) / 2.0}]
    set row_top 0
    set drops {}
    draw::open lobuf
    foreach cap $row {
        lassign [dict get $cap bounds] bx1 by1 bx2 by2
        set cx [expr {$x - $bx1}]
        set cy [expr {$y_row - $by1}]
        draw::place [dict get $cap cell] [dict get $cap cell] $cx $cy
        set row_top [expr {max($row_top, $cy + $by2)}]
        foreach plate {top bottom} {
            lassign [dict get $cap $plate] net px py
            lappend drops [list $net [expr {$cx + $px}] [expr {$cy + $py}] [expr {$plate eq "top" ? 0.6 : 0.4}]]
        }
        set x [expr {$cx + $bx2 + $gap}]
    }

    # Check that no drop meets a riser of another net
    foreach drop $drops {
        lassign $drop dnet dx dy dw
        foreach riser $risers {
            lassign $riser rnet rx ry rw
            if {$dnet ne $rnet && abs($dx - $rx) < ($dw + $rw) / 2.0 + 0.3
                    && [dict get $tracks $rnet] > [dict get $tracks $dnet] - 0.6} {
                error "the drop of $dnet at x = [format %.2f $dx] meets the riser of $rnet at x = [format %.2f $rx]"
            }
        }
    }

    # Draw the risers and drops onto their tracks
    set spans {}
    foreach riser $risers {
        lassign $riser net x y w
        set yt [dict get $tracks $net]
        draw::vwire m4 $x $y [expr {$yt + 0.3}] $w
        draw::via_at 3 $x $yt
        dict lappend spans $net $x
    }
    foreach drop $drops {
        lassign $drop net x y w
        set yt [dict get $tracks $net]
        draw::vwire m4 $x [expr {$yt - 0.3}] $y $w
        draw::via_at 3 $x $yt
        dict lappend spans $net $x
    }

    # Join XCB2 and XCB3 to their columns
    foreach {name net side} {XCB2 VB2 -1 XCB3 VB3 1} {
        set cap [dict get $side_caps $name]
        lassign [dict get $cap at] cx cy
        lassign [dict get $cap top] - px py
        set x [expr {$side * [dict get $columns $net]}]
        draw::via_at 3 [expr {$cx + $px}] [expr {$cy + $py}]
        draw::hwire m3 [expr {$cx + $px}] [expr {$x + $side * 0.3}] [expr {$cy + $py}] 0.4
        draw::via_at 3 $x [expr {$cy + $py}]
    }

    # Draw the tracks, VSS to the ring, VDD and IBIAS to their ports
    set top [expr {$row_top + 1.0 + $ring_width}]
    dict lappend spans VSS [expr {-$x_ring - 0.6}] [expr {$x_ring + 0.6}]
    dict lappend spans VDD $edge_x
    dict lappend spans IBIAS -$edge_x
    dict for {net xs} $spans {
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        draw::hwire m3 [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] [dict get $tracks $net] 0.5
    }
    foreach side {-1 1} {
        draw::stack 1 3 [expr {$side * ($x_ring + 0.6)}] [dict get $tracks VSS]
    }
    dict set ports VDD [list $edge_x [dict get $tracks VDD] m3]
    dict set ports IBIAS [list -$edge_x [dict get $tracks IBIAS] m3]

    # Draw the substrate ring
    draw::tap p [expr {-$edge_x}] 0 $edge_x $ring_width
    draw::tap p [expr {-$edge_x}] [expr {$top - $ring_width}] $edge_x $top
    draw::tap p [expr {-$edge_x}] 0 [expr {-$x_ring}] $top
    draw::tap p $x_ring 0 $edge_x $top
    dict set ports VSS [list [expr {-$edge_x}] [expr {$top / 2.0}] m1]

    # Label the ports on their metal at the edge
    set index 1
    foreach net {VDD VSS LOIN LOP LON IBIAS} {
        lassign [dict get $ports $net] x y layer
        set x [expr {$x == -$edge_x ? $x + 0.15 : ($x == $edge_x ? $x - 0.15 : $x)}]
        set y [expr {$y == 0 ? 0.15 : $y}]
        draw::pin $net $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $index
        incr index
    }
    set area [expr {2 * $edge_x * $top}]
    puts "lobuf: block [format %.2f [expr {2 * $edge_x}]] by [format %.2f $top] um, [format %.0f $area] um2"
    puts "lobuf: stages at [dict values $y_stages], references at $y_references to [expr {$y_references + [dict get $references top]}], feeds from $x_feeds"
    return [dict create stages $stages y_stages $y_stages width [expr {2 * $edge_x}] height $top area $area]
}

# Capacitor whose top plate is on a net
proc buffer::top_of {caps net} {
    dict for {name cap} $caps {
        if {[lindex [dict get $cap top] 0] eq $net} {return $name}
    }
    error "no capacitor has its top plate on $net"
}

# Capacitor whose bottom plate is on a net
proc buffer::capacitor_of {caps net} {
    dict for {name cap} $caps {
        if {[lindex [dict get $cap bottom] 0] eq $net} {return $name}
    }
    error "no capacitor has its bottom plate on $net"
}

# Run in batch from the build folder
set source [file normalize [expr {[info exists env(SIZES)] ? $env(SIZES) : [file join $root build netlist lobuf.sizes.tcl]}]]
set build [file join $root build layout lobuf]
file mkdir $build
cd $build

# Remove the cells of the last run, which Magic would load in place of new ones
foreach old [glob -nocomplain -directory $build *.mag] {
    file delete $old
}

# Fix the seed, which the kit's magicrc takes from the clock
random seed 1
gds nodatestamp yes

# Draw, save the cells and write the GDS
set gds [file join [file dirname $build] lobuf.gds]
if {[catch {
    set design [design::load $source]
    set size [buffer::draw $design]
    select clear
    load lobuf
    writeall force
    gds write $gds
} message]} {
    puts stderr "lobuf: $message"
    puts stderr $::errorInfo
    quit -noprompt
}
puts "lobuf: wrote $gds"
quit -noprompt

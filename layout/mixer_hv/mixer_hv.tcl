# Cascoded hv mixer layout

# Load the sizes reader, the netlist table and the groups
set here [file dirname [file normalize [info script]]]
set shared [file dirname $here]
set root [file dirname $shared]
source [file join $root corbleed lib design.tcl]
source [file join $root corbleed lib netlist.tcl]
source [file join $root corbleed lib blocks.tcl]
source [file join $root corbleed lib blocks mixer_hv.tcl]
foreach part {draw resistors capacitors} {
    source [file join $shared $part.tcl]
}
foreach part {quad cascode input_pair bleed_pair bias} {
    source [file join $here $part.tcl]
}

# Take the ports and devices of the hv mixer, which the drawing procedures
# read from the netlist writer's table
set netlist::ports $mixer_hv::ports
set netlist::devices $mixer_hv::devices

namespace eval top {
    # Channel between groups, wire width of the top level, and width of the
    # slot for the match pair in the bottom band, in um
    variable channel 2.0
    variable wire 0.6
    variable slot 14.0
}

# Shift a list of {net x y} points
proc top::shift {points dx dy} {
    set moved {}
    foreach point $points {
        lassign $point net x y
        lappend moved [list $net [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $moved
}

# Points of one net, or the one on a side (-1 left, 1 right)
proc top::find {points net {side 0}} {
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

# Column of the trunk of a net on a side of a pair array
proc top::trunk {array net side} {
    foreach trunk [dict get $array trunks] {
        lassign $trunk name x
        if {$name eq $net && $side * $x > 0} {return $x}
    }
    error "no trunk of $net on side $side"
}

# Gate lane of a row that ends on a side with a net
proc top::gate_lane {row net side} {
    foreach y [dict get $row gates] nets [dict get $row gate_nets] {
        if {[lindex $nets [expr {$side < 0 ? 0 : "end"}]] eq $net} {return $y}
    }
    error "no gate lane of the row ends in $net on side $side"
}

# Draw the whole block
#
# From the bottom up: the match pair in a slot at the axis of a band of
# XC4, XC3, the bias mirrors, XC5 and XC6, with the IF and IBIAS ports
# below it; the tracks of the bias nets; the input pair with XC1 and XC2
# beside it; the bleed pair; the cascode pair; the quad; and the LO bias
# pair and the loads, with the LO and RF ports above them. XRCR and XRLO
# stand in the outer columns. Horizontal wires run on metal3 and vertical
# ones on metal4.
proc top::draw {design} {
    variable channel
    variable wire
    variable slot
    set space $draw::space
    set pitch [expr {$wire + $space + 0.3}]
    lassign $netlist::ports vdd vss ifp ifn lop lon rfp rfn ibias
    lassign [draw::nets XM1] dn1
    lassign [draw::nets XM2] dn2
    lassign [draw::nets XMC1] cn1
    lassign [draw::nets XMC2] cn2
    lassign [draw::nets XMP1] - gp1
    lassign [draw::nets XMP2] - gp2
    lassign [draw::nets XMB2] vbp
    lassign [draw::nets XMB3] vlo
    lassign [draw::nets XMCR] vcas - ncr

    # Build the groups, the two arrays with their trunks in line
    set edge [expr {max([input_pair::edge $design], [bleed_pair::edge $design])}]
    set quad [quad::draw $design]
    set cascode [cascode::draw $design]
    set input [input_pair::draw $design $edge]
    set bleed [bleed_pair::draw $design $edge]
    set bias [bias::draw $design]
    set match [resistors::match $design]
    set caps [dict create]
    foreach {name top bottom} {XC1 w e XC2 e w XC3 e s XC4 e n XC5 w n XC6 w s} {
        dict set caps $name [capacitors::cap $design cap_[string tolower $name] $name $top $bottom]
    }
    set bars [dict create]
    foreach name {XRCR XRLO} {
        dict set bars $name [bar $design $name]
    }

    # Find the columns on the right, mirrored on the left
    set x_rail [trunk $input $vss 1]
    set x_dn [trunk $input $dn2 1]
    set x_vdd [expr {$x_rail + $pitch + 0.3}]
    set x_vcas [expr {$x_vdd + $pitch}]
    lassign [dict get $caps XC2 bounds] c2x1
    set x_cap [expr {$x_vcas + $wire / 2.0 + 2 * $space + 0.3 - $c2x1}]
    set x_if [expr {$x_cap + [lindex [dict get $caps XC2 bottom] 1]}]
    set x_gp [expr {$x_cap + [lindex [dict get $caps XC2 top] 1]}]
    set x_gate_bias [expr {$x_gp + 2.5}]
    set x_vlo [expr {$x_gate_bias + 2.0}]
    set x_bar [expr {$x_vlo + 2.0}]
    set x_ring [expr {$x_bar + 2.0}]
    set x_feed [expr {[lindex [dict get $match plates] end 1] + [dict get $match half] + 0.7}]
    set x_rf [dict get $quad output]
    set resistors [resistors::draw $design $x_gate_bias 2.0 [expr {$x_rf + 1.6}]]

    # Line up XC4 and XC3 left of the slot, the bias mirrors, XC5 and XC6 right of it
    set ring_width 1.2
    set y_band [expr {$ring_width + 3.0}]
    set spines [dict get $bias spines]
    set bias_x [dict get $bias outer]
    set bias_y [lindex $spines 0 3]
    set bounds [dict create bias [list [expr {-$bias_x}] -0.5 $bias_x $bias_y]]
    foreach name {XC3 XC4 XC5 XC6} {
        dict set bounds $name [dict get $caps $name bounds]
    }
    set band_top 0
    set band_reach 0
    foreach side {-1 1} names {{XC3 XC4} {bias XC5 XC6}} {
        set x [expr {$side * $slot / 2.0}]
        foreach name $names {
            lassign [dict get $bounds $name] x1 y1 x2 y2
            set ox [expr {$side < 0 ? $x - $x2 : $x - $x1}]
            dict set band $name [list $ox [expr {$y_band - $y1}]]
            set x [expr {$side < 0 ? $ox + $x1 - 3.0 : $ox + $x2 + 3.0}]
            set band_top [expr {max($band_top, $y_band + $y2 - $y1)}]
        }
        set band_reach [expr {max($band_reach, abs($x) - 3.0)}]
    }

    # Move the resistor column and the ring out past the band where it is wider
    set x_bar [expr {max($x_bar, $band_reach + 1.5)}]
    set x_ring [expr {$x_bar + 2.0}]

    # Stack the tracks of the bias nets above the band, then the groups
    set y_ibias_track [expr {$band_top + 1.5}]
    set y_vbp_track [expr {$y_ibias_track + $pitch}]
    set y_vlo_track [expr {$y_vbp_track + $pitch}]
    set y_vcas_track [expr {$y_vlo_track + $pitch}]
    set y_ncr_track [expr {$y_vcas_track + $pitch}]
    set y_vdd_track [expr {$y_ncr_track + $pitch}]
    set y_feed [expr {$y_vdd_track + $pitch}]
    set load_end [lindex [find [dict get $resistors loads ends] $rfp -1] 1]
    set lo_end [lindex [find [dict get $resistors lo_bias ends] $vlo -1] 1]
    set y_input [expr {$y_feed + 1.2}]
    set input_top [expr {$y_input + [dict get $input top]}]
    set y_bleed [expr {$input_top + $channel + 0.5}]
    set bleed_top [expr {$y_bleed + [dict get $bleed top]}]
    set y_cascode [expr {$bleed_top + $channel + 0.5 - [dict get $cascode bottom]}]
    set cascode_top [expr {$y_cascode + [dict get $cascode top]}]
    set y_quad [expr {$cascode_top + $channel + 0.5 - [dict get $quad bottom]}]
    set quad_top [expr {$y_quad + [dict get $quad top]}]
    set y_loads [expr {$quad_top + 0.5 + $load_end}]
    set y_lo [expr {$quad_top + 0.5 + $lo_end}]
    set y_top [expr {max($y_lo + $lo_end, $y_loads + $load_end) + $channel + 1.0}]

    # Sit the match pair on the bottom ring, clear of its metal1
    set y_match [expr {$ring_width + 0.3 - [dict get $match bottom]}]

    # Put XC1 and XC2 on the middle row of IF gate lanes
    set rows [dict get $input rows]
    set middle [lindex $rows [expr {[llength $rows] / 2}]]
    set y_if [expr {$y_input + [gate_lane $middle $ifn 1]}]
    set gate_bias_ends [dict get $resistors gate_bias ends]
    set gate_bias_end [lindex [find $gate_bias_ends $gp2 1] 1]

    # Slide XR3 and XR4 up from the IF lane until neither end meets a wire
    # that crosses their column: the tap strips, the tracks and the VLO strap
    set crossings [list $y_vdd_track $y_vlo_track $y_vcas_track $y_ncr_track \
        [expr {$y_quad + [dict get $quad substrate]}] [expr {$y_cascode + [dict get $cascode substrate]}] \
        [expr {$y_cascode + [dict get $cascode gate_y]}] [expr {$y_lo + $lo_end}] [lindex [dict get $band bias] 1]]
    foreach y [dict get $input taps] {lappend crossings [expr {$y_input + $y}]}
    set y_gp_top [expr {$y_if + 2.0}]
    while {1} {
        set clear 1
        foreach end [list $y_gp_top [expr {$y_gp_top - 2 * $gate_bias_end}]] {
            foreach y $crossings {
                if {abs($end - $y) < 1.2} {set clear 0}
            }
        }
        if {abs($y_gp_top - $y_vbp_track) < 1.2} {set clear 0}
        if {$clear} break
        set y_gp_top [expr {$y_gp_top + 0.5}]
        if {$y_gp_top > $y_lo} {error "no place for the gate bias pair beside the arrays"}
    }
    set y_gate_bias [expr {$y_gp_top - $gate_bias_end}]
    if {$y_gp_top - 2 * $gate_bias_end < $ring_width + 1.5} {error "the gate bias pair reaches the ring"}

    # Stand XRCR and XRLO on the VDD track, XRCR slid up clear of the tap strips
    set y_xrlo [expr {$y_vdd_track - [lindex [dict get $bars XRLO ends] 1 2]}]
    set y_xrcr [expr {$y_feed + 1.0 - [lindex [dict get $bars XRCR ends] 1 2]}]
    set taps {}
    foreach y [dict get $input taps] {lappend taps [expr {$y_input + $y}]}
    lappend taps [expr {$y_quad + [dict get $quad substrate]}] [expr {$y_cascode + [dict get $cascode substrate]}]
    while {1} {
        set clear 1
        foreach end [dict get $bars XRCR ends] {
            foreach y $taps {
                if {abs($y_xrcr + [lindex $end 2] - $y) < 1.5} {set clear 0}
            }
        }
        if {$clear} break
        set y_xrcr [expr {$y_xrcr + 0.5}]
    }
    set y_top [expr {max($y_top, $y_xrcr + [lindex [dict get $bars XRCR ends] 0 2] + 2.0,
                         $y_xrlo + [lindex [dict get $bars XRLO ends] 0 2] + 2.0)}]
    puts "mixer_hv: block [format %.2f [expr {2 * $x_ring + 2 * $ring_width}]] by [format %.2f [expr {$y_top + $ring_width}]] um"

    # Place the groups
    draw::open mixer_hv
    draw::place quad quad 0 $y_quad
    draw::place cascode cascode 0 $y_cascode
    draw::place input_pair input_pair 0 $y_input
    draw::place bleed_pair bleed_pair 0 $y_bleed
    draw::place loads loads 0 $y_loads
    draw::place match match 0 $y_match
    draw::place lo_bias lo_bias 0 $y_lo
    draw::place gate_bias gate_bias 0 $y_gate_bias
    draw::place cap_xc1 cap_xc1 [expr {-$x_cap}] $y_if
    draw::place cap_xc2 cap_xc2 $x_cap $y_if
    foreach name {XC3 XC4 XC5 XC6} {
        draw::place cap_[string tolower $name] cap_[string tolower $name] {*}[dict get $band $name]
    }
    draw::place bias bias {*}[dict get $band bias]
    draw::place bar_xrcr bar_xrcr [expr {-$x_bar}] $y_xrcr
    draw::place bar_xrlo bar_xrlo $x_bar $y_xrlo

    # Draw each half, mirrored
    set loads [shift [dict get $resistors loads ends] 0 $y_loads]
    set plates [shift [dict get $match plates] 0 $y_match]
    set lo_ends [shift [dict get $resistors lo_bias ends] 0 $y_lo]
    set gate_ends [shift $gate_bias_ends 0 $y_gate_bias]
    set edge_x [expr {$x_ring + $ring_width}]
    set top [expr {$y_top + $ring_width}]
    set half [dict get $match half]
    set y_dn [expr {$y_cascode + [dict get $cascode dn_y]}]
    set y_cn [expr {$y_cascode + [dict get $cascode cn_y]}]
    set y_quad_cn [expr {$y_quad + [dict get $quad cn_y]}]
    set y_vcas_gate [expr {$y_cascode + [dict get $cascode gate_y]}]
    foreach side {-1 1} dn [list $dn1 $dn2] cn [list $cn1 $cn2] if [list $ifp $ifn] gp [list $gp1 $gp2] \
        rf [list $rfp $rfn] lo [list $lop $lon] {

        # Join the drain trunks from the input pair to the cascode sources
        set x [expr {$side * $x_dn}]
        draw::vwire m4 $x [expr {$y_input - 0.5}] [expr {$y_dn + 0.3}] 0.6
        draw::via_at 3 $x $y_dn 0.2 [expr {[dict get $cascode lane_height] - 0.1}]
        draw::hwire m3 [expr {$side * [dict get $cascode x2]}] [expr {$x + $side * 0.3}] $y_dn [dict get $cascode lane_height]

        # Join the cascode drains to the quad, on the same column
        draw::vwire m4 $x [expr {$y_cn - 0.3}] [expr {$y_quad_cn + 0.3}] 0.6
        foreach y [list $y_cn $y_quad_cn] lanes [list $cascode $quad] {
            draw::via_at 3 $x $y 0.2 [expr {[dict get $lanes lane_height] - 0.1}]
            draw::hwire m3 [expr {$side * [dict get $lanes x2]}] [expr {$x + $side * 0.3}] $y [dict get $lanes lane_height]
        }

        # Label the headroom nets on their trunks
        mark $dn m4 $x [expr {$y_input + 1.0}]
        mark $cn m4 $x [expr {($y_cn + $y_quad_cn) / 2.0}]

        # Feed the cascode gate lane from the VCAS column
        set x [expr {$side * $x_vcas}]
        draw::hwire m3 [expr {$side * [dict get $cascode x2]}] [expr {$x + $side * 0.3}] $y_vcas_gate [dict get $cascode gate_height]
        draw::via_at 3 $x $y_vcas_gate
        draw::vwire m4 $x [expr {$y_vcas_track - 0.3}] [expr {$y_vcas_gate + 0.3}] $wire
        draw::via_at 3 $x $y_vcas_track

        # Run the IF port straight up to its plate on the match pair
        lassign [find $plates $if $side] xm ym
        draw::rect m2 [expr {$xm - $half}] 0 [expr {$xm + $half}] $ym
        dict set ports $if [list $xm 0 m2]

        # Branch the gate feed off the plate, up the slot and over to the gate trunk
        set x [expr {$side * $x_feed}]
        set x_trunk [trunk $input $if $side]
        draw::hwire m2 $xm [expr {$x + $side * 0.3}] $ym 0.6
        draw::stack 2 4 $x $ym
        draw::vwire m4 $x $ym [expr {$y_feed + 0.2}] 0.4
        draw::via_at 3 $x $y_feed
        draw::hwire m3 $x $x_trunk $y_feed 0.4
        draw::via_at 3 $x_trunk $y_feed
        draw::vwire m4 $x_trunk [expr {$y_feed - 0.2}] $y_input 0.6

        # Take an IF gate lane out to the bottom plate
        set y [expr {$y_input + [gate_lane $middle $if $side]}]
        set x [expr {$side * $x_if}]
        draw::hwire m3 $x_trunk [expr {$x + $side * 0.3}] $y 0.4
        draw::via_at 3 $x $y

        # Take a bleed gate lane down to the top plate and the gate bias
        set y_gp [expr {$y_bleed + [gate_lane [lindex [dict get $bleed rows] 0] $gp $side]}]
        set x [expr {$side * $x_gp}]
        draw::hwire m3 [trunk $bleed $gp $side] [expr {$x + $side * 0.3}] $y_gp 0.4
        draw::via_at 3 $x $y_gp
        draw::vwire m4 $x [expr {min($y_if, $y_gp_top) - 0.3}] [expr {max($y_gp, $y_gp_top) + 0.3}] $wire
        lassign [find $gate_ends $gp $side] xr yr
        draw::via_at 3 $x $y_gp_top
        draw::hwire m3 $x $xr $y_gp_top $wire
        lassign [find $gate_ends $vbp $side] xr yr
        draw::via_at 3 $xr $yr
        draw::path $wire $xr $yr $xr $y_vbp_track
        draw::via_at 3 $xr $y_vbp_track

        # Supply the loads from the bleed rail and the VDD track
        set x [expr {$side * $x_vdd}]
        lassign [find $loads $vdd $side] xl yl
        set y [expr {$y_bleed + [lindex [dict get $bleed taps] end]}]
        draw::hwire m3 [expr {$side * $x_rail}] $x $y $wire
        draw::via_at 3 $x $y
        draw::vwire m4 $x [expr {$y_vdd_track - 0.3}] [expr {$yl + 0.3}] $wire
        draw::via_at 3 $x $yl
        draw::hwire m3 $x $xl $yl $wire
        draw::via_at 3 $x $y_vdd_track

        # Carry the output up past its load to the port
        lassign [find $loads $rf $side] xl yl
        set x [expr {$side * $x_rf}]
        draw::vwire m4 $x [expr {$quad_top - 0.3}] $top 0.3
        draw::via_at 3 $x $yl
        draw::hwire m3 $x $xl $yl 0.4
        dict set ports $rf [list $x $top m4]

        # Feed the LO bias pair and its VLO strap
        lassign [find $lo_ends $lo $side] xl yl
        set x [expr {$side * [dict get $quad feed]}]
        draw::vwire m4 $x [expr {$y_quad + [dict get $quad top]}] $top 0.3
        draw::via_at 3 $x $yl
        draw::hwire m3 $x $xl $yl 0.3
        dict set ports $lo [list $x $top m4]
        lassign [find $lo_ends $vlo $side] xl yl
        set x [expr {$side * $x_vlo}]
        draw::hwire m3 0 $x $yl $wire
        draw::via_at 3 $x $yl
        draw::vwire m4 $x $y_vlo_track $yl $wire
        draw::via_at 3 $x $y_vlo_track

        # Tie the substrate taps of the input pair, the cascodes and the quad to the ring
        set outer [expr {$side * ($x_ring + $ring_width / 2.0)}]
        foreach y [dict get $input taps] {
            draw::hwire m1 [expr {$side * ($x_rail + 0.3)}] $outer [expr {$y_input + $y}] 0.3
        }
        draw::hwire m1 [expr {$side * [dict get $quad x2]}] $outer [expr {$y_quad + [dict get $quad substrate]}] 0.3
        draw::hwire m1 [expr {$side * [dict get $cascode x2]}] $outer [expr {$y_cascode + [dict get $cascode substrate]}] 0.3
    }

    # Take IBIAS from the strap of the match pair up to its track and down to its port
    draw::vwire m4 0 0 $y_ibias_track 0.4
    draw::via_at 3 0 $y_ibias_track
    dict set ports $ibias [list 0 0 m4]

    # Tie the bias spines to the tracks
    lassign [dict get $band bias] bx by
    set bias_top [expr {$by + $bias_y}]
    set reach {}
    foreach net [list $ibias $vbp $vlo $vcas $ncr $vdd] \
            y [list $y_ibias_track $y_vbp_track $y_vlo_track $y_vcas_track $y_ncr_track $y_vdd_track] {
        set x [expr {$bx + [lindex [lsearch -inline -index 0 $spines $net] 1]}]
        draw::vwire m4 $x $bias_top $y $wire
        draw::via_at 3 $x $y
        dict set reach $net $x
    }

    # Join the capacitors of the band to their tracks
    foreach {name plate net y_track} [list XC3 top $ibias $y_ibias_track XC4 top $vbp $y_vbp_track \
            XC4 bottom $vdd $y_vdd_track XC5 top $vlo $y_vlo_track XC5 bottom $vdd $y_vdd_track \
            XC6 top $vcas $y_vcas_track] {
        lassign [dict get $band $name] cx cy
        lassign [dict get $caps $name $plate] - x y
        set x [expr {$cx + $x}]
        draw::vwire m4 $x [expr {$cy + $y}] $y_track $wire
        draw::via_at 3 $x $y_track
        dict set reach $name.$plate $x
    }
    foreach name {XC3 XC6} {
        lassign [dict get $band $name] cx cy
        lassign [dict get $caps $name bottom] - x y
        set x [expr {$cx + $x}]
        set y [expr {$cy + $y}]
        draw::stack 1 4 $x $y
        draw::vwire m1 $x [expr {$ring_width / 2.0}] $y 0.4
    }

    # Join XRCR to the NCR track and the ring, and XRLO to the VLO column
    lassign [dict get $bars XRCR ends] far near
    set x [expr {-$x_bar}]
    draw::vwire m4 $x [expr {$y_ncr_track - 0.3}] [expr {$y_xrcr + [lindex $near 2] + 0.3}] $wire
    draw::via_at 3 $x [expr {$y_xrcr + [lindex $near 2]}]
    draw::via_at 3 $x $y_ncr_track
    draw::hwire m1 $x [expr {-$x_ring - $ring_width / 2.0}] [expr {$y_xrcr + [lindex $far 2]}] 0.4
    lassign [dict get $bars XRLO ends] far near
    set y [expr {$y_xrlo + [lindex $far 2]}]
    draw::hwire m3 $x_vlo $x_bar $y $wire
    draw::via_at 3 $x_vlo $y
    if {$y > [lindex [find $lo_ends $vlo 1] 1]} {
        draw::vwire m4 $x_vlo [lindex [find $lo_ends $vlo 1] 1] [expr {$y + 0.3}] $wire
    }

    # Draw the tracks of the bias nets, IBIAS evenly about the axis
    set x_ibias [expr {[lindex [dict get $band XC3] 0] + [lindex [dict get $caps XC3 top] 1]}]
    set x_ibias [expr {max(abs($x_ibias), abs([dict get $reach $ibias]))}]
    draw::hwire m3 [expr {-$x_ibias}] $x_ibias $y_ibias_track $wire
    draw::hwire m3 [expr {-$x_gate_bias}] $x_gate_bias $y_vbp_track $wire
    draw::hwire m3 [expr {-$x_vlo}] $x_vlo $y_vlo_track $wire
    set x_vcas_track [expr {max($x_vcas, abs([dict get $reach $vcas]), abs([dict get $reach XC6.top]))}]
    draw::hwire m3 [expr {-$x_vcas_track}] $x_vcas_track $y_vcas_track $wire
    draw::hwire m3 [expr {-$x_bar}] [dict get $reach $ncr] $y_ncr_track $wire

    # Run the VDD track to both edges, so that it passes both IF feeds alike
    draw::hwire m3 [expr {-$edge_x}] $edge_x $y_vdd_track $wire
    dict set ports $vdd [list [expr {-$edge_x}] $y_vdd_track m3]

    # Tie the bias taps to the ring
    draw::hwire m1 [expr {$bx - $bias_x}] [expr {$x_ring + $ring_width / 2.0}] $by 0.3

    # Draw the substrate ring
    draw::tap hvp [expr {-$edge_x}] 0 $edge_x $ring_width
    draw::tap hvp [expr {-$edge_x}] $y_top $edge_x $top
    draw::tap hvp [expr {-$edge_x}] 0 [expr {-$x_ring}] $top
    draw::tap hvp $x_ring 0 $edge_x $top
    dict set ports $vss [list [expr {-$edge_x}] [expr {$top / 2.0}] m1]

    # Label the ports on their metal at the edge
    set index 1
    foreach net $netlist::ports {
        lassign [dict get $ports $net] x y layer
        set x [expr {$x == -$edge_x ? $x + 0.15 : ($x == $edge_x ? $x - 0.15 : $x)}]
        set y [expr {$y == 0 ? 0.15 : ($y == $top ? $y - 0.15 : $y)}]
        draw::pin $net $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $index
        incr index
    }
    return [dict create width [expr {2 * $edge_x}] height $top]
}

# Draw one rppd bar into its own cell, its first node at the bottom
#
# Returns the cell and its ends as {net x y}, the upper end first, each
# taken up to metal3.
proc top::bar {design name} {
    set cell bar_[string tolower $name]
    draw::open $cell
    set sizes [dict get $design [draw::group $name]]
    set w [dict get $sizes width]
    set params [dict create w $w l [dict get $sizes length] bar 0 guard 0 doports 1]
    set placed [draw::device rppd $name $params 0 0]
    lassign [draw::nets $name] first second
    set heads [lsort -real -decreasing -index 1 [dict values [dict filter [dict get $placed labels] key R1 R2]]]
    set ends {}
    foreach net [list $second $first] head $heads {
        lassign $head x y
        resistors::terminal $x $y $w
        lappend ends [list $net $x $y]
    }
    return [dict create cell $cell ends $ends]
}

# Label a net on its metal at a point, without a port
proc top::mark {net layer x y} {
    draw::setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}

# Run in batch from the build folder
set source [file normalize [expr {[info exists env(SIZES)] ? $env(SIZES) : [file join $root build netlist mixer_hv.sizes.tcl]}]]
set build [file join $root build layout mixer_hv]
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
if {[catch {
    set design [mixer_hv::check_sizes [design::load $source] $source]
    set size [top::draw $design]
    select clear
    load mixer_hv

    # Fix the outline at the thick-oxide marker
    #
    # Magic writes the marker 0.27 um beyond every hv diffusion, the ring's
    # included, so the LEF takes the cell's box grown by that much, which is
    # the outline of the GDS.
    select top cell
    box grow c 0.27um
    property FIXED_BBOX [box values]
    select clear
    writeall force
    gds write [file join [file dirname $build] mixer_hv.gds]
} message]} {
    puts stderr "mixer_hv: $message"
    puts stderr $::errorInfo
    quit -noprompt
}
puts "mixer_hv: wrote [file join [file dirname $build] mixer_hv.gds], [format %.2f [dict get $size width]] by [format %.2f [dict get $size height]] um"
quit -noprompt

# Bleed pair

namespace eval bleed_pair {
    # Widest row and centre gap, in um
    variable width 60.0
    variable gap 3.0

    # Space the two gate lanes of a row apart: the gates follow the IF
    # input through XC1 and XC2, so their coupling loads the input twice
    # over as a differential capacitance
    variable gate_space 1.0
}

# Draw XMP1 and XMP2 into cell bleed_pair, in one n-well
proc bleed_pair::draw {design {edge 0}} {
    variable width
    variable gap
    variable gate_space
    draw::open bleed_pair
    set params [draw::mos_params $design bleed botc 0]
    set rail [lindex [draw::nets XMP1] 2]
    set array [draw::pair_array [dict create kind sg13_hv_pmos params $params \
        units [dict get $design bleed units] a XMP1 b XMP2 rail $rail tap hvn edge $edge \
        width $width gap $gap gate_space $gate_space]]

    # Cover the units and both tap strips with one well, which must enclose
    # a thick-oxide tap by 0.62 um
    set x [expr {[lindex [dict get $array trunks] end 1] + 0.3}]
    set taps [dict get $array taps]
    draw::rect nwell [expr {-$x - 0.7}] [expr {[lindex $taps 0] - 0.8}] \
        [expr {$x + 0.7}] [expr {[lindex $taps end] + 0.8}]
    return $array
}

# Inner edge of the trunks
proc bleed_pair::edge {design} {
    variable width
    variable gap
    return [draw::pair_edge [draw::mos_params $design bleed botc 0] \
                [dict get $design bleed units] $width $gap]
}

# Input pair

namespace eval input_pair {
    # Widest row and centre gap, in um
    variable width 60.0
    variable gap 3.0

    # Space the two gate lanes of a row apart, since their coupling loads
    # the IF input twice over as a differential capacitance
    variable gate_space 1.0
}

# Draw XM1 and XM2 into cell input_pair
proc input_pair::draw {design {edge 0}} {
    variable width
    variable gap
    variable gate_space
    draw::open input_pair
    set params [draw::mos_params $design input botc 0]
    set rail [lindex [draw::nets XM1] 2]
    return [draw::pair_array [dict create kind sg13_hv_nmos params $params \
        units [dict get $design input units] a XM1 b XM2 rail $rail tap hvp edge $edge \
        width $width gap $gap gate_space $gate_space]]
}

# Inner edge of the trunks
proc input_pair::edge {design} {
    variable width
    variable gap
    return [draw::pair_edge [draw::mos_params $design input botc 0] \
                [dict get $design input units] $width $gap]
}

# LO buffer block

namespace eval lobuf {
    variable ports {VDD VSS LOIN LOP LON IBIAS}
    variable reference 10.0
    variable f_lo 2.1e9
    variable source_ohm 50.0

    # Points over a quarter LO period in the describing function of a pair
    variable steps 24

    # Passes of sizing, each from the operating point of the last
    variable passes 4

    # Largest plate side of cap_cmim in um; a larger capacitor is split
    # into equal plates in parallel
    variable plate_limit 30.0

    # LO pin admittances measured so far, by netlist and cell
    variable pins {}

    # Design inputs: each scalar's unit and range, and the keys of each group
    variable scalars {
        budget {uA 0 1e5}
        lo_power {dBm -40 10}
        loop {"" 1 40}
        lift_width {um 0.5 10}
    }
    variable groups {
        stage1 {tail gm_id length fingers drop lift load_width}
        stage2 {tail gm_id length fingers drop lift load_width}
        stage3 {tail gm_id length fingers drop lift load_width}
        tail {gm_id length}
        reference {gm_id length}
        mirror {gm_id length}
        termination {ohm width}
        gate_feed {ohm width}
        load {cell netlist}
        capacitors {input ground coupling12 coupling23 output cross2 cross3 bias_bypass tail_bypass}
    }

    # Device groups of the sized design: kind and kit model
    variable kinds {
        reference {transistor sg13_lv_nmos}
        mirror {transistor sg13_lv_pmos}
        loop_mirror {transistor sg13_lv_pmos}
        loop_pair {transistor sg13_lv_nmos}
        loop_tail {transistor sg13_lv_nmos}
        tail1 {transistor sg13_lv_nmos}
        tail2 {transistor sg13_lv_nmos}
        tail3 {transistor sg13_lv_nmos}
        pair1 {transistor sg13_lv_nmos}
        pair2 {transistor sg13_lv_nmos}
        pair3 {transistor sg13_lv_nmos}
        replica1 {transistor sg13_lv_nmos}
        replica2 {transistor sg13_lv_nmos}
        replica3 {transistor sg13_lv_nmos}
        load1 {resistor rppd}
        load2 {resistor rppd}
        load3 {resistor rppd}
        lift1 {resistor rppd}
        lift2 {resistor rppd}
        lift3 {resistor rppd}
        gate_feed {resistor rppd}
        termination {resistor rppd}
        input {capacitor cap_cmim}
        ground {capacitor cap_cmim}
        coupling12 {capacitor cap_cmim}
        coupling23 {capacitor cap_cmim}
        output {capacitor cap_cmim}
        cross2 {capacitor cap_cmim}
        cross3 {capacitor cap_cmim}
        bias_bypass {capacitor cap_cmim}
        tail_bypass {capacitor cap_cmim}
    }

    # Instance, group and nodes of every device in the cell: transistors
    # d g s b, resistors their two ends, capacitors top plate then bottom
    variable devices {
        XMB0  reference   {IBIAS IBIAS VSS VSS}
        XMBP  reference   {VBP IBIAS VSS VSS}
        XMP0  mirror      {VBP VBP VDD VDD}
        XMPT  loop_mirror {VTG VBP VDD VDD}
        XMRT  loop_pair   {VTG VB3 AT VSS}
        XMTR  loop_tail   {AT VTG VSS VSS}
        XMT1  tail1       {S1 VTG VSS VSS}
        XMT2  tail2       {S2 VTG VSS VSS}
        XMT3  tail3       {S3 VTG VSS VSS}
        XMP1  mirror      {VB1 VBP VDD VDD}
        XMP2  mirror      {VB2 VBP VDD VDD}
        XMP3  mirror      {VB3 VBP VDD VDD}
        XRB1  lift1       {VB1 VR1}
        XRB2  lift2       {VB2 VR2}
        XRB3  lift3       {VB3 VR3}
        XMR1  replica1    {VR1 VR1 VSS VSS}
        XMR2  replica2    {VR2 VR2 VSS VSS}
        XMR3  replica3    {VR3 VR3 VSS VSS}
        XRT   termination {LOIN VSS}
        XM1P  pair1       {X1N G1P S1 VSS}
        XM1N  pair1       {X1P G1N S1 VSS}
        XM2P  pair2       {X2N G2P S2 VSS}
        XM2N  pair2       {X2P G2N S2 VSS}
        XM3P  pair3       {X3N G3P S3 VSS}
        XM3N  pair3       {X3P G3N S3 VSS}
        XRL1P load1       {VDD X1P}
        XRL1N load1       {VDD X1N}
        XRL2P load2       {VDD X2P}
        XRL2N load2       {VDD X2N}
        XRL3P load3       {VDD X3P}
        XRL3N load3       {VDD X3N}
        XRG1P gate_feed   {G1P VB1}
        XRG1N gate_feed   {G1N VB1}
        XRG2P gate_feed   {G2P VB2}
        XRG2N gate_feed   {G2N VB2}
        XRG3P gate_feed   {G3P VB3}
        XRG3N gate_feed   {G3N VB3}
        XCIN  input       {G1P LOIN}
        XCGND ground      {G1N VSS}
        XC12P coupling12  {G2P X1P}
        XC12N coupling12  {G2N X1N}
        XC23P coupling23  {G3P X2P}
        XC23N coupling23  {G3N X2N}
        XCOP  output      {LOP X3P}
        XCON  output      {LON X3N}
        XCX2P cross2      {G2P X2P}
        XCX2N cross2      {G2N X2N}
        XCX3P cross3      {G3P X3P}
        XCX3N cross3      {G3N X3N}
        XCBP  bias_bypass {VBP VDD}
        XCB1  bias_bypass {VB1 VSS}
        XCB2  bias_bypass {VB2 VSS}
        XCB3  bias_bypass {VB3 VSS}
        XCTG  tail_bypass {VTG VSS}
    }
}

# Check every design input of the buffer
proc lobuf::check_inputs {design {where design}} {
    variable scalars
    variable groups
    design::check_cell $design $where
    foreach key [dict keys $design] {
        if {$key ni {cell kit} && ![dict exists $scalars $key] && ![dict exists $groups $key]} {
            error "$where: unknown key '$key'"
        }
    }
    dict for {key range} $scalars {
        if {![dict exists $design $key]} {
            error "$where: missing key '$key'"
        }
        lassign $range unit low high
        set value [dict get $design $key]
        if {$key eq "loop"} {
            design::count $value "$where: loop"
            continue
        }
        design::number $value "$where: $key" $low $high $unit {low high}
    }
    dict for {group keys} $groups {
        if {![dict exists $design $group]} {
            error "$where: missing group '$group'"
        }
        set values [dict get $design $group]
        if {[catch {dict size $values}]} {
            error "$where: group '$group' is not a dict"
        }
        foreach key [dict keys $values] {
            if {$key ni $keys} {
                error "$where: group '$group' has unknown key '$key'"
            }
        }
        foreach key $keys {
            if {![dict exists $values $key]} {
                error "$where: group '$group' is missing key '$key'"
            }
            set value [dict get $values $key]
            set what "$where: $group $key"
            switch -- $key {
                tail - fingers {design::count $value $what}
                gm_id {design::number $value $what 0 40 1/V}
                length {design::number $value $what 0.13 10.0 um {low high}}
                drop - lift {design::number $value $what 0 1.2 V}
                load_width - width {design::number $value $what 0.5 100.0 um {low high}}
                ohm {design::number $value $what 0 1e7 ohm}
                cell {
                    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                        error "$what '$value' is not a SPICE name"
                    }
                }
                netlist {
                    if {![file isfile $value]} {
                        error "$what: the netlist $value of the block that the buffer drives does not exist"
                    }
                }
                default {design::number $value "$what capacitance" 0 1e5 fF}
            }
        }
    }
}

# Transistor group of a number of fingers of one width
proc lobuf::transistor {finger_width length fingers {units 1}} {
    return [dict create finger_width $finger_width length $length fingers $fingers units $units]
}

# Finger width of a diode-connected device that carries a current over a
# number of fingers at a gm/ID, its VDS found with its own VGS
proc lobuf::diode_width {tables device length gmid fingers current what} {
    set vds 0.6
    for {set i 0} {$i < 4} {incr i} {
        set width [sizing::finger_width $tables $device tt $length $vds $gmid $fingers $current $what]
        set vds [dict get [tables::lookup $tables $device tt $width $length $vds $gmid] VGS]
    }
    return $width
}

# Square plate of a capacitance in fF, split into equal plates when one
# would exceed the generator's largest side; returns width, length and units
proc lobuf::plate {ff what} {
    variable plate_limit
    set units [expr {max(1, int(ceil($ff / [sizing::cmim_ff $plate_limit $plate_limit])))}]
    set each [expr {$ff / $units}]
    set low 2.0
    set high $plate_limit
    if {[sizing::cmim_ff $low $low] > $each} {
        error "$what of [format %.4g $ff] fF is below the smallest plate of [format %.3g [sizing::cmim_ff $low $low]] fF"
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[sizing::cmim_ff $middle $middle] < $each} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set side [sizing::snap [expr {0.5 * ($low + $high)}]]
    return [dict create width $side length $side units $units]
}

# Capacitance in fF of a sized capacitor group
proc lobuf::farads {sizes} {
    return [expr {[dict get $sizes units] * [sizing::cmim_ff [dict get $sizes width] [dict get $sizes length]]}]
}

# Resistance in ohm of a sized resistor group
proc lobuf::ohms {sizes} {
    return [sizing::rppd_ohm [dict get $sizes width] [dict get $sizes length]]
}

# Resistor group of a resistance at a width
proc lobuf::resistor {ohm width what} {
    return [dict create width $width length [sizing::rppd_length $ohm $width $what]]
}

# Sized design of the inputs, with the prediction at its operating point
proc lobuf::size {inputs tables {corner tt} {vdd 1.2}} {
    variable passes
    variable reference
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set design [dict create cell [dict get $inputs cell] kit [dict get $inputs kit]]

    # Bias mirrors, each finger one reference
    set ref [dict get $inputs reference]
    set width [diode_width $tables $n [dict get $ref length] [dict get $ref gm_id] 1 $reference "reference NMOS"]
    dict set design reference [transistor $width [dict get $ref length] 1]
    set mirror [dict get $inputs mirror]
    set width [diode_width $tables $p [dict get $mirror length] [dict get $mirror gm_id] 1 $reference "PMOS mirror"]
    dict set design mirror [transistor $width [dict get $mirror length] 1]
    dict set design loop_mirror [transistor $width [dict get $mirror length] [dict get $inputs loop]]

    # Resistors and capacitors
    dict set design termination [resistor [dict get $inputs termination ohm] [dict get $inputs termination width] "termination"]
    dict set design gate_feed [resistor [dict get $inputs gate_feed ohm] [dict get $inputs gate_feed width] "gate feed"]
    foreach k {1 2 3} {
        dict set design lift$k [resistor [expr {1e6 * [dict get $inputs stage$k lift] / $reference}] [dict get $inputs lift_width] "stage $k lift"]
    }
    dict for {group ff} [dict get $inputs capacitors] {
        dict set design $group [plate $ff "$group capacitor"]
    }

    # Tails and pairs at the predicted operating point, until nothing moves
    set tail [dict get $inputs tail]
    set tail_vds 0.2
    set pair_vds {0.5 0.5 0.5}
    set tails [lmap k {1 2 3} {expr {[dict get $inputs stage$k tail] * $reference}}]
    set last {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        set unit [sizing::finger_width $tables $n $corner [dict get $tail length] $tail_vds [dict get $tail gm_id] \
                      1 $reference "tail finger"]
        foreach k {1 2 3} {
            dict set design tail$k [transistor $unit [dict get $tail length] [dict get $inputs stage$k tail]]
        }
        dict set design loop_tail [transistor $unit [dict get $tail length] [dict get $inputs loop]]
        # Each load drops its stage's input at the predicted tail current
        set widths [list $unit]
        foreach k {1 2 3} vds $pair_vds current $tails {
            set stage [dict get $inputs stage$k]
            set half [expr {$current / 2.0}]
            dict set design load$k [resistor [expr {1e6 * [dict get $stage drop] / $half}] [dict get $stage load_width] "stage $k load"]
            set fingers [dict get $stage fingers]
            set width [sizing::finger_width $tables $n $corner [dict get $stage length] $vds [dict get $stage gm_id] \
                           $fingers $half "stage $k pair"]
            dict set design pair$k [transistor $width [dict get $stage length] $fingers]

            # The gate replica carries the reference at the pair's density
            set replica [expr {max(0.15, [sizing::snap [expr {$width * $fingers * $reference / $half}]])}]
            lappend widths [dict get $design load$k length]
            dict set design replica$k [transistor $replica [dict get $stage length] 1]
            lappend widths $width
        }

        # The loop's replica pair carries the loop current at the third
        # pair's density, over as many fingers as the loop has units
        set stage [dict get $inputs stage3]
        set density [expr {[dict get $design pair3 finger_width] * [dict get $stage fingers] * $reference / ([lindex $tails 2] / 2.0)}]
        set loop_width [sizing::snap $density]
        dict set design loop_pair [transistor [expr {max(0.15, $loop_width)}] [dict get $stage length] [dict get $inputs loop]]

        set prediction [predict $design $inputs $tables $corner $vdd]
        set tail_vds [tcl::mathfunc::min {*}[lmap k {1 2 3} {dict get $prediction stage$k s}]]
        set pair_vds [lmap k {1 2 3} {expr {[dict get $prediction stage$k x] - [dict get $prediction stage$k s]}}]
        set tails [lmap k {1 2 3} {dict get $prediction stage$k tail}]
        if {$widths eq $last} {
            break
        }
        set last $widths
    }
    if {[dict get $prediction idd_ua] > [dict get $inputs budget]} {
        error [format "the predicted supply current of %.1f uA at %s exceeds the budget of %s uA: lower a stage's tail or the loop" \
                   [dict get $prediction idd_ua] $corner [dict get $inputs budget]]
    }
    check_sizes $design "sized design"
    return [list $design $prediction]
}

# Check the sizes of a sized design against the kit's ranges
proc lobuf::check_sizes {design where} {
    variable kinds
    design::check_cell $design $where
    dict for {group info} $kinds {
        if {![dict exists $design $group]} {
            error "$where: missing group '$group'"
        }
        lassign $info kind
        set sizes [dict get $design $group]
        set keys [expr {$kind eq "transistor" ? {finger_width length} : {width length}}]
        foreach key $keys {
            set value [dict get $sizes $key]
            lassign [dict get $::design::limits $kind $key] low high
            if {![string is double -strict $value] || $value < $low || $value > $high} {
                error "$where: $group $key of $value um lies outside the kit's range of $low to $high um"
            }
        }
    }
    return $design
}

# Sizes of a group as the tables can hold them. A finger narrower than the
# tables' least is looked up at the least width with its own current
# density, which leaves out the kit's narrow-finger effect.
proc lobuf::tabled {tables device corner sizes} {
    set least [lindex [dict get [tables::read [tables::path $tables $device $corner]] widths] 0]
    if {[dict get $sizes finger_width] >= $least} {
        return $sizes
    }
    set scale [expr {[dict get $sizes finger_width] / $least}]
    return [dict create finger_width $least length [dict get $sizes length] fingers [dict get $sizes fingers] \
                units [expr {[dict get $sizes units] * $scale}]]
}

# Table row and current of a transistor group at a bias; currents in uA
proc lobuf::row {tables device corner sizes vds vgs} {
    return [sizing::row $tables $device $corner [tabled $tables $device $corner $sizes] \
                [expr {max($vds, 0.1)}] [expr {min(max($vgs, 0.0), [lindex [tables::grid $device vgs] 1])}]]
}
proc lobuf::current {tables device corner sizes vds vgs} {
    set sizes [tabled $tables $device $corner $sizes]
    return [expr {[sizing::width $sizes] * [dict get [row $tables $device $corner $sizes $vds $vgs] ID/W]}]
}

# VGS of a group at a current and VDS, or of a diode when VDS is "vgs"
proc lobuf::vgs {tables device corner sizes vds current} {
    set sizes [tabled $tables $device $corner $sizes]
    return [tables::vgs_for $tables $device $corner [dict get $sizes finger_width] [dict get $sizes length] \
                [expr {$vds eq "vgs" ? "vgs" : max($vds, 0.1)}] [expr {$current / [sizing::width $sizes]}]]
}

# Operating point of the buffer with the LO at rest. The tables carry no
# body effect, so each pair's source voltage comes out high by the body
# effect of its own source voltage.
proc lobuf::bias {design tables corner vdd} {
    variable reference
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set vref [vgs $tables $n $corner [dict get $design reference] vgs $reference]
    set vbp [expr {$vdd - 0.5}]
    set vtg 0.4
    set vb {0.8 0.8 0.8}
    set s {0.2 0.2 0.2}
    for {set i 0} {$i < 80} {incr i} {
        set feed [current $tables $n $corner [dict get $design reference] $vbp $vref]
        set vsg [vgs $tables $p $corner [dict get $design mirror] vgs $feed]
        set vbp [expr {$vdd - $vsg}]

        # Gate biases: a replica's gate-source voltage and a lift
        set biases {}
        set vb_new {}
        foreach k {1 2 3} old $vb {
            set bias_current [current $tables $p $corner [dict get $design mirror] [expr {$vdd - $old}] $vsg]
            set lift [expr {1e-6 * $bias_current * [ohms [dict get $design lift$k]]}]
            lappend vb_new [expr {[vgs $tables $n $corner [dict get $design replica$k] vgs $bias_current] + $lift}]
            lappend biases $bias_current
        }
        set vb $vb_new

        # Loop: the replica pair sets the replica tail's drain, and VTG
        # settles where the replica tail carries the loop current
        set loop [current $tables $p $corner [dict get $design loop_mirror] [expr {$vdd - $vtg}] $vsg]
        set at [expr {[lindex $vb 2] - [vgs $tables $n $corner [dict get $design loop_pair] [expr {$vtg - 0.15}] $loop]}]
        set vtg_new [vgs $tables $n $corner [dict get $design loop_tail] $at $loop]

        # Tails and pairs
        set tails {}
        set s_new {}
        set x {}
        foreach k {1 2 3} old $s gate $vb {
            set tail [current $tables $n $corner [dict get $design tail$k] $old $vtg_new]
            set drain [expr {$vdd - 1e-6 * $tail / 2.0 * [ohms [dict get $design load$k]]}]
            set source [expr {$gate - [vgs $tables $n $corner [dict get $design pair$k] [expr {$drain - $old}] [expr {$tail / 2.0}]]}]
            if {$source < 0.1} {
                error "stage $k: its sources sit at [format %.3f $source] V, below the tables' lowest VDS of 0.1 V for its tail"
            }
            lappend tails $tail
            lappend s_new [expr {$old + 0.5 * ($source - $old)}]
            lappend x $drain
        }
        set moved [tcl::mathfunc::max [expr {abs($vtg_new - $vtg)}] {*}[lmap a $s_new b $s {expr {abs($a - $b)}}]]
        set vtg $vtg_new
        set s $s_new
        if {$moved < 1e-6} {
            break
        }
    }
    if {$moved >= 1e-4} {
        error "the operating point did not settle: it still moves by [format %.3g [expr {1000 * $moved}]] mV"
    }
    return [dict create vref $vref vbp $vbp feed $feed vsg $vsg vb $vb biases $biases loop $loop at $at vtg $vtg \
                tails $tails s $s x $x]
}

# Admittance in S of the block's LO pin, LON driven in antiphase, at tt
# from an AC run of its netlist; returns conductance and capacitance in fF
proc lobuf::pin_load {load folder} {
    variable f_lo
    variable pins
    set netlist [file normalize [dict get $load netlist]]
    set cell [dict get $load cell]
    if {[dict exists $pins [list $netlist $cell]]} {
        return [dict get $pins [list $netlist $cell]]
    }
    set lines [list "LO pin admittance of $cell" [kit::header tt] ".include $netlist" \
        "VDD vdd 0 1.2" "IREF vdd ibias 10u" \
        "RSP 0 ifsp 100" "RSN 0 ifsn 100" "CIP ifsp ifp 100p" "CIN ifsn ifn 100p" \
        "CRP rfp 0 50f" "CRN rfn 0 50f" \
        "ILOP 0 lop dc 0 ac 1" "ILON 0 lon dc 0 ac 1 180" \
        "XDUT vdd 0 ifp ifn lop lon rfp rfn ibias $cell" \
        ".control" "ac lin 1 $f_lo $f_lo" "let y = 1/v(lop)" \
        "let pin_g = real(y)" "let pin_c = imag(y)/(2*pi*$f_lo)" "print pin_g pin_c" ".endc" ".end"]
    set values [kit::expect [kit::printed [kit::run $folder pin [join $lines \n]]] {pin_g pin_c} "LO pin admittance"]
    if {[dict get $values pin_g] <= 0 || [dict get $values pin_c] <= 0} {
        error "the LO pin of $cell reads a conductance of [dict get $values pin_g] S and [dict get $values pin_c] F, not a lossy capacitor"
    }
    dict set pins [list $netlist $cell] [list [dict get $values pin_g] [expr {1e15 * [dict get $values pin_c]}]]
    return [dict get $pins [list $netlist $cell]]
}

# Fundamental in uA of the differential drain current of a pair for a
# differential gate amplitude, each drain at its quiescent voltage. The
# sources settle where the pair carries what the tail carries at their
# voltage, because a tail near the edge of saturation gives more current
# when the switched pair lifts its drain.
proc lobuf::fundamental {tables corner sizes gate drain tail vtg amplitude} {
    variable steps
    set n sg13_lv_nmos
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set theta [expr {($k + 0.5) * $pi / (2.0 * $steps)}]
        set half [expr {$amplitude * cos($theta) / 2.0}]
        set low 0.0
        set high $gate
        for {set i 0} {$i < 40} {incr i} {
            set source [expr {0.5 * ($low + $high)}]
            set sum_current [expr {[current $tables $n $corner $sizes [expr {$drain - $source}] [expr {$gate + $half - $source}]]
                                   + [current $tables $n $corner $sizes [expr {$drain - $source}] [expr {$gate - $half - $source}]]}]
            if {$sum_current > [current $tables $n $corner $tail $source $vtg]} {
                set low $source
            } else {
                set high $source
            }
        }
        set difference [expr {[current $tables $n $corner $sizes [expr {$drain - $source}] [expr {$gate + $half - $source}]]
                              - [current $tables $n $corner $sizes [expr {$drain - $source}] [expr {$gate - $half - $source}]]}]
        set sum [expr {$sum + $difference * cos($theta)}]
    }
    return [expr {4.0 / $pi * $sum * $pi / (2.0 * $steps)}]
}

# Admittance of a load behind a coupling capacitor in fF, as the node
# before it sees it, and the share of the node's voltage that reaches the load
proc lobuf::coupled {ff load} {
    variable f_lo
    set cap [list 0.0 [expr {2 * acos(-1) * $f_lo * 1e-15 * $ff}]]
    set series [complex::invert [complex::add [complex::invert $cap] [complex::invert $load]]]
    return [list $series [complex::magnitude [complex::multiply $series [complex::invert $load]]]]
}

# Drain node of a pair at 2.1 GHz: its load in ohm, the device's own
# capacitance, a cross capacitor to its in-phase gate and the admittance of
# what it drives. The cross capacitor sees the gate at 1/gain of the drain.
# Returns the gain of a transconductance in mS into it, the node's parallel
# capacitance in fF and resistance in ohm, its pole in GHz and |Z| in ohm.
proc lobuf::stage_node {load cdd cross gm next} {
    variable f_lo
    set omega [expr {2 * acos(-1) * $f_lo}]
    set node [complex::add [list [expr {1.0 / $load}] [expr {$omega * 1e-15 * ($cdd + $cross)}]] $next]
    set gain [expr {$gm * 1e-3 / [complex::magnitude $node]}]
    if {$cross > 0} {
        set node [complex::add $node [list 0.0 [expr {-$omega * 1e-15 * $cross / $gain}]]]
        set gain [expr {$gm * 1e-3 / [complex::magnitude $node]}]
    }
    set c_node [expr {[lindex $node 1] / $omega * 1e15}]
    set r_node [expr {1.0 / [lindex $node 0]}]
    return [dict create gain $gain c_node $c_node r_node $r_node z [expr {1.0 / [complex::magnitude $node]}] \
                pole_ghz [expr {1.0 / (2 * acos(-1) * $r_node * 1e-15 * $c_node) / 1e9}]]
}

# Input capacitance of a pair's gate in fF: its own, the Miller part of
# its gate-drain capacitance, less what the cross capacitor to the in-phase
# drain returns
proc lobuf::gate_ff {cgg cgd cross gain} {
    return [expr {$cgg + $cgd * $gain - $cross * ($gain - 1.0)}]
}

# Operating point, stage gains and poles at 2.1 GHz, and the LO at the
# load's pins, of a sized design
proc lobuf::predict {design inputs tables {corner tt} {vdd 1.2}} {
    variable f_lo
    variable reference
    variable source_ohm
    set n sg13_lv_nmos
    set omega [expr {2 * acos(-1) * $f_lo}]
    set op [bias $design $tables $corner $vdd]
    lassign [pin_load [dict get $inputs load] [file join build netlist pin [pid]]] pin_g pin_ff
    set prediction [dict create corner $corner vdd $vdd pin_g $pin_g pin_ff $pin_ff \
                        load_cell [dict get $inputs load cell] load_netlist [dict get $inputs load netlist]]

    # Small-signal figures of each pair at its operating point
    foreach k {1 2 3} tail [dict get $op tails] gate [dict get $op vb] source [dict get $op s] drain [dict get $op x] {
        set sizes [dict get $design pair$k]
        set width [sizing::width $sizes]
        set row [row $tables $n $corner $sizes [expr {$drain - $source}] [expr {$gate - $source}]]
        dict set prediction stage$k [dict create tail $tail s $source x $drain gate $gate \
            gm [expr {1e-3 * [dict get $row gm/ID] * $tail / 2.0}] gmid [dict get $row gm/ID] \
            cgg [expr {[dict get $row Cgg/W] * $width}] cgd [expr {[dict get $row Cgd/W] * $width}] \
            cdd [expr {[dict get $row Cdd/W] * $width}] load [ohms [dict get $design load$k]]]
    }

    # Node admittances from the third stage back: each stage's node carries
    # the next gate through its coupling, and the third the load's pin
    lassign [coupled [farads [dict get $design output]] [list $pin_g [expr {$omega * 1e-15 * $pin_ff}]]] next transfer
    set cross {1 0.0 2 cross2 3 cross3}
    foreach k {3 2 1} {
        set stage [dict get $prediction stage$k]
        set cx [expr {$k == 1 ? 0.0 : [farads [dict get $design [dict get $cross $k]]]}]
        set node [stage_node [dict get $stage load] [dict get $stage cdd] $cx [dict get $stage gm] $next]
        dict set prediction stage$k [dict merge $stage $node [dict create coupling $transfer]]

        # The gate of this stage as the load of the one before
        set c_gate [gate_ff [dict get $stage cgg] [dict get $stage cgd] $cx [dict get $node gain]]
        set gate_load [list [expr {1.0 / [ohms [dict get $design gate_feed]]}] [expr {$omega * 1e-15 * $c_gate}]]
        set coupler [dict get {1 input 2 coupling12 3 coupling23} $k]
        lassign [coupled [farads [dict get $design $coupler]] $gate_load] next transfer
        dict set prediction stage$k gate_ff $c_gate
    }

    # LOIN: the source, the termination and the first gate through its coupling
    set z_in [complex::invert [complex::add [list [expr {1.0 / [ohms [dict get $design termination]]}] 0.0] $next]]
    set source_peak [expr {sqrt(8.0 * $source_ohm * 1e-3 * pow(10.0, [dict get $inputs lo_power] / 10.0))}]
    set loin [expr {$source_peak * [complex::magnitude [complex::multiply $z_in [complex::invert [complex::add $z_in [list $source_ohm 0.0]]]]]}]
    set gamma [complex::multiply [complex::add $z_in [list -$source_ohm 0.0]] [complex::invert [complex::add $z_in [list $source_ohm 0.0]]]]
    dict set prediction loin_vpk $loin
    dict set prediction s11_db [expr {20 * log10([complex::magnitude $gamma])}]

    # Large signal: each pair's fundamental into its node, then through its coupling
    set amplitude [expr {$loin * $transfer}]
    foreach k {1 2 3} {
        set stage [dict get $prediction stage$k]
        dict set prediction stage$k input_vpk $amplitude
        set fundamental [fundamental $tables $corner [dict get $design pair$k] [dict get $stage gate] [dict get $stage x] \
                             [dict get $design tail$k] [dict get $op vtg] $amplitude]
        set output [expr {1e-6 * $fundamental * [dict get $stage z]}]
        dict set prediction stage$k output_vpk $output
        set amplitude [expr {$output * [dict get $stage coupling]}]
    }
    dict set prediction lo_vpk $amplitude

    # Supply current: the reference, its feed, the gate biases, the loop and the tails
    dict set prediction idd_ua [expr {$reference + [dict get $op feed] + [tcl::mathop::+ {*}[dict get $op biases]]
                                      + [dict get $op loop] + [tcl::mathop::+ {*}[dict get $op tails]]}]
    return [dict merge $prediction [dict create vbp [dict get $op vbp] vtg [dict get $op vtg] at [dict get $op at] \
                                        loop_ua [dict get $op loop] biases [dict get $op biases] vb [dict get $op vb]]]
}

# Whole subcircuit text of the buffer
proc lobuf::netlist {design source} {
    variable ports
    variable devices
    variable kinds
    set lines {}
    foreach {name group nodes} $devices {
        lassign [dict get $kinds $group] kind model
        set sizes [dict get $design $group]
        if {$kind eq "capacitor"} {
            set sizes [dict create width [dict get $sizes width] length [dict get $sizes length]]
            set count [dict get $design $group units]
            for {set unit 1} {$unit <= $count} {incr unit} {
                lappend lines [netlist::device_line [expr {$count > 1 ? "$name$unit" : $name}] $kind $model $nodes $sizes]
            }
            continue
        }
        lappend lines [netlist::device_line $name $kind $model $nodes $sizes]
    }
    return [netlist::subcircuit [dict get $design cell] $ports $lines $source]
}

# Write the sized design for the layout scripts
proc lobuf::sizes {design source output} {
    set lines [list "# Generated by corbleed size from $source. Do not edit." \
                   "cell [dict get $design cell]" "kit [dict get $design kit]"]
    dict for {group sizes} $design {
        if {$group ni {cell kit}} {
            lappend lines "$group {$sizes}"
        }
    }
    return [netlist::save "[join $lines \n]\n" $output]
}

# Sizes and prediction as a plain text table
proc lobuf::report {design inputs prediction} {
    variable kinds
    set lines [list [format "%-12s %-13s %8s %7s %8s %6s" Group Device "Wf (um)" "L (um)" Fingers Units]]
    dict for {group info} $kinds {
        lassign $info kind model
        set sizes [dict get $design $group]
        switch -- $kind {
            transistor {
                lappend lines [format "%-12s %-13s %8.2f %7.2f %8d %6d" $group $model [dict get $sizes finger_width] \
                                   [dict get $sizes length] [dict get $sizes fingers] [dict get $sizes units]]
            }
            resistor {
                lappend lines [format "%-12s %-13s %8.2f %7.2f %15s" $group $model [dict get $sizes width] \
                                   [dict get $sizes length] [format "%.1f ohm" [ohms $sizes]]]
            }
            capacitor {
                lappend lines [format "%-12s %-13s %8.2f %7.2f %15s" $group $model [dict get $sizes width] \
                                   [dict get $sizes length] [format "%d x %.1f fF" [dict get $sizes units] \
                                   [expr {[farads $sizes] / [dict get $sizes units]}]]]
            }
        }
    }
    set p $prediction
    lappend lines "" [format "%-44s %s" "Predicted at [dict get $p corner], [dict get $p vdd] V" Value]
    lappend lines [format "%-44s %.1f fF, %.0f ohm" "LO pin of [dict get $inputs load cell], antiphase" \
                       [dict get $p pin_ff] [expr {1.0 / [dict get $p pin_g]}]]
    foreach k {1 2 3} {
        set stage [dict get $p stage$k]
        foreach {label value} [list \
                "Stage $k tail current" [format "%.1f uA" [dict get $stage tail]] \
                "Stage $k gm of each pair device" [format "%.2f mS at gm/ID %.2f 1/V" [dict get $stage gm] [dict get $stage gmid]] \
                "Stage $k gate, sources and drains" [format "%.3f V, %.3f V, %.3f V" [dict get $stage gate] [dict get $stage s] [dict get $stage x]] \
                "Stage $k load" [format "%.1f ohm" [dict get $stage load]] \
                "Stage $k node at 2.1 GHz" [format "%.1f fF, %.0f ohm" [dict get $stage c_node] [dict get $stage r_node]] \
                "Stage $k pole" [format "%.2f GHz" [dict get $stage pole_ghz]] \
                "Stage $k small-signal gain at 2.1 GHz" [format "%.2f" [dict get $stage gain]] \
                "Stage $k gate load, Miller included" [format "%.1f fF" [dict get $stage gate_ff]] \
                "Stage $k input and output, peak differential" [format "%.3f V, %.3f V" [dict get $stage input_vpk] [dict get $stage output_vpk]]] {
            lappend lines [format "%-44s %s" $label $value]
        }
    }
    foreach {label value} [list \
            "LOIN, peak" [format "%.3f V" [dict get $p loin_vpk]] \
            "LOIN S11" [format "%.1f dB" [dict get $p s11_db]] \
            "VBP, VTG and the loop's replica tail drain" [format "%.3f V, %.3f V, %.3f V" [dict get $p vbp] [dict get $p vtg] [dict get $p at]] \
            "Loop current" [format "%.1f uA" [dict get $p loop_ua]] \
            "Gate bias currents" [join [lmap value [dict get $p biases] {format "%.1f uA" $value}] {, }] \
            "LO at the pins, peak differential" [format "%.3f V" [dict get $p lo_vpk]] \
            "Supply current" [format "%.1f uA" [dict get $p idd_ua]]] {
        lappend lines [format "%-44s %s" $label $value]
    }
    return [join $lines \n]
}

# Simulate a written netlist at tt with the load's netlist: an operating
# point for the tail currents and the drive bench for the LO at the pins,
# each compared with its prediction
proc lobuf::check {design prediction netlist folder bench} {
    set netlist [file normalize $netlist]
    set load [file normalize [dict get $prediction load_netlist]]
    set header [join [list [kit::header tt] ".include $netlist" ".include $load"] \n]
    set deck [kit::bench_deck $bench $header "drive bench"]
    set saved [lmap k {1 2 3} {string cat "@n.xbuf.xmt$k.nsg13_lv_nmos\[ids\]"}]
    set op [list "LO buffer operating point for check-sizing" $header ".param vdd=1.2" \
                "VDDB vddb 0 {vdd}" "IREFB vddb ibiasb 10u" "VDDM vddm 0 {vdd}" "IREFM vddm ibiasm 10u" \
                "VSRC src 0 0" "RSRC src loin 50" "RSP 0 ifsp 100" "RSN 0 ifsn 100" "CIP ifsp ifp 100p" "CIN ifsn ifn 100p" \
                "CRP rfp 0 50f" "CRN rfn 0 50f" \
                "XBUF vddb 0 loin lop lon ibiasb [dict get $design cell]" \
                "XMIX vddm 0 ifp ifn lop lon rfp rfn ibiasm [dict get $prediction load_cell]" \
                ".control" "save all [join $saved]" "op"]
    foreach k {1 2 3} {
        lappend op "let tail$k = 1e6*abs(@n.xbuf.xmt$k.nsg13_lv_nmos\[ids\])" "print tail$k"
    }
    foreach name {vb1 vb2 vb3 s1 s2 s3 x1p x2p x3p vtg} {
        lappend op "let $name = v(xbuf.$name)" "print $name"
    }
    lappend op "let idd_ua = -1e6*i(vddb)" "print idd_ua" ".endc" ".end"
    set names [concat [lmap k {1 2 3} {string cat tail $k}] {vb1 vb2 vb3 s1 s2 s3 x1p x2p x3p vtg idd_ua}]
    set simulated [kit::expect [kit::printed [kit::run [file join $folder op] op [join $op \n]]] $names "operating point"]
    puts "check-sizing: operating point simulated"
    set drive [kit::expect [kit::printed [kit::run [file join $folder drive] drive $deck]] {lo_vpk} "drive bench"]
    puts "check-sizing: drive bench simulated"

    # Each tail within the current tolerance, the LO within the gain tolerance
    set lines [list [format "%-26s %12s %12s %9s" Figure Predicted Simulated Error]]
    set misses {}
    set results {}
    foreach k {1 2 3} {
        set predicted [dict get $prediction stage$k tail]
        set value [dict get $simulated tail$k]
        set error [sizecheck::error_of $predicted $value]
        lappend results "tail XMT$k" $error
        set pair [lmap current [list $predicted $value] {format "%.1f uA" $current}]
        lappend lines [format "%-26s %12s %12s %9s" "tail XMT$k" {*}$pair [sizecheck::error_text $error]]
        if {![sizecheck::current_ok $error]} {
            lappend misses "MISS tail XMT$k: predicted [lindex $pair 0], simulated [lindex $pair 1] ([sizecheck::error_text $error])"
        }
    }
    set predicted [dict get $prediction lo_vpk]
    set value [dict get $drive lo_vpk]
    set difference [expr {20 * log10($value / $predicted)}]
    lappend lines [format "%-26s %12s %12s %9s" "LO at the pins" [format "%.3f V" $predicted] [format "%.3f V" $value] \
                       [format "%+.2f dB" $difference]]
    if {![sizecheck::gain_ok $difference]} {
        lappend misses [format "MISS LO at the pins: predicted %.3f V, simulated %.3f V (%+.2f dB)" $predicted $value $difference]
    }
    foreach {label key format unit} {"supply current" idd_ua %.1f uA} {
        lappend lines [format "%-26s %12s %12s %9s" $label [format "$format $unit" [dict get $prediction $key]] \
                           [format "$format $unit" [dict get $simulated $key]] shown]
    }
    foreach k {1 2 3} {
        foreach {label key figure} [list "stage $k gate bias" vb$k gate "stage $k sources" s$k s "stage $k drains" x[set k]p x] {
            lappend lines [format "%-26s %12s %12s %9s" $label [format "%.3f V" [dict get $prediction stage$k $figure]] \
                               [format "%.3f V" [dict get $simulated $key]] shown]
        }
    }
    lappend lines [format "%-26s %12s %12s %9s" "tail gate line VTG" [format "%.3f V" [dict get $prediction vtg]] \
                       [format "%.3f V" [dict get $simulated vtg]] shown]
    set worst [sizecheck::worst $results]
    lappend lines "worst tail: [lindex $worst 0] ([sizecheck::error_text [lindex $worst 1]])"
    return [dict create lines $lines misses $misses simulated $simulated drive $drive]
}

blocks::register lobuf {
    inputs lobuf::check_inputs
    size lobuf::size
    netlist lobuf::netlist
    sizes lobuf::sizes
    report lobuf::report
    check lobuf::check
    bench benches/lobuf/drive.sp
}

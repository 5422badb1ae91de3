# PA driver block

namespace eval padriver {
    variable ports {VDD VSS INP INN OUT IBIAS}
    variable reference 10.0
    variable f_rf 2.45e9
    variable port_ohm 50.0

    # Body transconductance of the follower as a share of its gm. The
    # tables carry no body effect; PSP gives 0.09 at the follower's source
    # voltage of about 0.5 V at tt.
    variable body 0.09

    # Passes of sizing, each from the operating point of the last
    variable passes 10

    # Passes of the small-signal solution, each with the Miller loads of the last
    variable miller_passes 12

    # Design inputs: each scalar's unit and range, and the keys of each group
    variable scalars {
        budget {uA 0 1e5}
        input_limit {fF 0 1000}
    }
    variable groups {
        pair {tail gm_id length fingers drop lift load_width}
        balun {current gm_id length fingers}
        reference {gm_id length}
        mirror {gm_id length}
        source_resistor {ohm width}
        gate_feed {ohm width}
        lift_width {width}
        capacitors {input coupling output bias_bypass}
    }

    # Device groups of the sized design: kind and kit model
    variable kinds {
        reference {transistor sg13_lv_nmos}
        mirror {transistor sg13_lv_pmos}
        tail {transistor sg13_lv_nmos}
        pair {transistor sg13_lv_nmos}
        pair_replica {transistor sg13_lv_nmos}
        follower {transistor sg13_lv_nmos}
        amplifier {transistor sg13_lv_nmos}
        amplifier_replica {transistor sg13_lv_nmos}
        load {resistor rppd}
        lift {resistor rppd}
        gate_feed {resistor rppd}
        source_resistor {resistor rppd}
        input {capacitor cap_cmim}
        coupling {capacitor cap_cmim}
        output {capacitor cap_cmim}
        bias_bypass {capacitor cap_cmim}
    }

    # Instance, group and nodes of every device in the cell: transistors
    # d g s b, resistors their two ends, capacitors top plate then bottom.
    # XM5 and XM6 are the common-drain and common-source halves of the balun.
    variable devices {
        XMB0  reference         {IBIAS IBIAS VSS VSS}
        XMBP  reference         {VBP IBIAS VSS VSS}
        XMP0  mirror            {VBP VBP VDD VDD}
        XMP1  mirror            {VB1 VBP VDD VDD}
        XMP2  mirror            {VB2 VBP VDD VDD}
        XRB1  lift              {VB1 VR1}
        XMR1  pair_replica      {VR1 VR1 VSS VSS}
        XMR2  amplifier_replica {VB2 VB2 VSS VSS}
        XMT   tail              {ST IBIAS VSS VSS}
        XM1P  pair              {DN GP ST VSS}
        XM1N  pair              {DP GN ST VSS}
        XRLP  load              {VDD DP}
        XRLN  load              {VDD DN}
        XRGP  gate_feed         {GP VB1}
        XRGN  gate_feed         {GN VB1}
        XCIP  input             {GP INP}
        XCIN  input             {GN INN}
        XC5   coupling          {G5 DP}
        XC6   coupling          {G6 DN}
        XRG5  gate_feed         {G5 VDD}
        XRG6  gate_feed         {G6 VB2}
        XM5   follower          {VDD G5 S5 VSS}
        XRS   source_resistor   {S5 X}
        XM6   amplifier         {X G6 VSS VSS}
        XCO   output            {OUT X}
        XCBP  bias_bypass       {VBP VDD}
        XCB1  bias_bypass       {VB1 VSS}
        XCB2  bias_bypass       {VB2 VSS}
        XCBI  bias_bypass       {IBIAS VSS}
    }
}

# Check every design input of the driver
proc padriver::check_inputs {design {where design}} {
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
        design::number [dict get $design $key] "$where: $key" $low $high $unit {high}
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
                tail - current - fingers {design::count $value $what}
                gm_id {design::number $value $what 0 40 1/V}
                length {design::number $value $what 0.13 10.0 um {low high}}
                drop - lift {design::number $value $what 0 1.2 V}
                load_width - width {design::number $value $what 0.5 100.0 um {low high}}
                ohm {design::number $value $what 0 1e7 ohm}
                default {design::number $value "$what capacitance" 0 1e5 fF}
            }
        }
    }
}

# Sized design of the inputs, with the prediction at its operating point
proc padriver::size {inputs tables {corner tt} {vdd 1.2}} {
    variable passes
    variable reference
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set design [dict create cell [dict get $inputs cell] kit [dict get $inputs kit]]

    # Size the reference and tail fingers, each carrying one reference
    set ref [dict get $inputs reference]
    set width [lobuf::diode_width $tables $n [dict get $ref length] [dict get $ref gm_id] 1 $reference "reference NMOS"]
    dict set design reference [lobuf::transistor $width [dict get $ref length] 1]
    set pair [dict get $inputs pair]
    dict set design tail [lobuf::transistor $width [dict get $ref length] [dict get $pair tail]]
    set mirror [dict get $inputs mirror]
    set width [lobuf::diode_width $tables $p [dict get $mirror length] [dict get $mirror gm_id] 1 $reference "PMOS mirror"]
    dict set design mirror [lobuf::transistor $width [dict get $mirror length] 1]

    # Size the resistors and capacitors
    foreach group {source_resistor gate_feed} {
        dict set design $group [lobuf::resistor [dict get $inputs $group ohm] [dict get $inputs $group width] [string map {_ " "} $group]]
    }
    dict set design lift [lobuf::resistor [expr {1e6 * [dict get $pair lift] / $reference}] [dict get $inputs lift_width width] "pair lift"]
    dict for {group ff} [dict get $inputs capacitors] {
        dict set design $group [lobuf::plate $ff "$group capacitor"]
    }

    # Size the pair, the balun and the replicas at the predicted operating point until nothing moves
    set half [expr {[dict get $pair tail] * $reference / 2.0}]
    set balun [dict get $inputs balun]
    set current [expr {[dict get $balun current] * $reference}]
    set pair_vds 0.5
    set balun_vds 0.5
    set last {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        dict set design load [lobuf::resistor [expr {1e6 * [dict get $pair drop] / $half}] [dict get $pair load_width] "pair load"]
        set fingers [dict get $pair fingers]
        set width [sizing::finger_width $tables $n $corner [dict get $pair length] $pair_vds [dict get $pair gm_id] \
                       $fingers $half "input pair"]
        dict set design pair [lobuf::transistor $width [dict get $pair length] $fingers]

        # Give each replica the reference at its device's density
        set replica [expr {max(0.15, [sizing::snap [expr {$width * $fingers * $reference / $half}]])}]
        dict set design pair_replica [lobuf::transistor $replica [dict get $pair length] 1]
        set fingers [dict get $balun fingers]
        set amplifier [sizing::finger_width $tables $n $corner [dict get $balun length] $balun_vds [dict get $balun gm_id] \
                           $fingers $current "balun"]
        dict set design amplifier [lobuf::transistor $amplifier [dict get $balun length] $fingers]
        dict set design follower [lobuf::transistor $amplifier [dict get $balun length] $fingers]
        if {$pass == 0} {
            set balun_replica [expr {$amplifier * $fingers * $reference / $current}]
        }
        dict set design amplifier_replica [lobuf::transistor [expr {max(0.15, [sizing::snap $balun_replica])}] [dict get $balun length] 1]

        # Widen the balun's replica by the excess of the predicted current,
        # because the common-source half works at a lower VDS than its replica
        set prediction [predict $design $inputs $tables $corner $vdd]
        set balun_replica [expr {$balun_replica * [dict get $prediction current] / $current}]
        set pair_vds [expr {[dict get $prediction drain] - [dict get $prediction st]}]
        set balun_vds [dict get $prediction x]
        set widths [list $width $amplifier [dict get $design amplifier_replica finger_width]]
        if {$widths eq $last} {
            break
        }
        set last $widths
    }
    if {[dict get $prediction idd_ua] > [dict get $inputs budget]} {
        error [format "the predicted supply current of %.1f uA at %s exceeds the budget of %s uA: lower the tail or the balun current" \
                   [dict get $prediction idd_ua] $corner [dict get $inputs budget]]
    }
    if {[dict get $prediction cin_ff] > [dict get $inputs input_limit]} {
        error [format "the predicted input capacitance of %.1f fF at %s exceeds the limit of %s fF: narrow the input pair or lower its gain" \
                   [dict get $prediction cin_ff] $corner [dict get $inputs input_limit]]
    }
    check_sizes $design "sized design"
    return [list $design $prediction]
}

# Check the sizes of a sized design against the kit's ranges
proc padriver::check_sizes {design where} {
    variable kinds
    design::check_cell $design $where
    dict for {group info} $kinds {
        if {![dict exists $design $group]} {
            error "$where: missing group '$group'"
        }
        set keys [expr {[lindex $info 0] eq "transistor" ? {finger_width length} : {width length}}]
        foreach key $keys {
            set value [dict get $design $group $key]
            lassign [dict get $::design::limits [lindex $info 0] $key] low high
            if {![string is double -strict $value] || $value < $low || $value > $high} {
                error "$where: $group $key of $value um lies outside the kit's range of $low to $high um"
            }
        }
    }
    return $design
}

# Operating point of the driver at rest. The follower's source comes out
# high by its body effect, because the tables carry none.
proc padriver::bias {design tables corner vdd} {
    variable reference
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set vref [lobuf::vgs $tables $n $corner [dict get $design reference] vgs $reference]

    # Settle the mirrors and the gate biases against the VDS that each sets
    set vbp [expr {$vdd - 0.5}]
    set vb1 0.8
    set vb2 0.6
    for {set i 0} {$i < 60} {incr i} {
        set feed [lobuf::current $tables $n $corner [dict get $design reference] $vbp $vref]
        set vsg [lobuf::vgs $tables $p $corner [dict get $design mirror] vgs $feed]
        set bias1 [lobuf::current $tables $p $corner [dict get $design mirror] [expr {$vdd - $vb1}] $vsg]
        set lift [expr {1e-6 * $bias1 * [lobuf::ohms [dict get $design lift]]}]
        set vb1_new [expr {[lobuf::vgs $tables $n $corner [dict get $design pair_replica] vgs $bias1] + $lift}]
        set bias2 [lobuf::current $tables $p $corner [dict get $design mirror] [expr {$vdd - $vb2}] $vsg]
        set vb2_new [lobuf::vgs $tables $n $corner [dict get $design amplifier_replica] vgs $bias2]
        set moved [expr {max(abs($vdd - $vsg - $vbp), abs($vb1_new - $vb1), abs($vb2_new - $vb2))}]
        set vbp [expr {$vdd - $vsg}]
        set vb1 [expr {$vb1 + 0.5 * ($vb1_new - $vb1)}]
        set vb2 [expr {$vb2 + 0.5 * ($vb2_new - $vb2)}]
        if {$moved < 1e-6} {
            break
        }
    }
    settled $moved "the bias"

    # Settle the pair's sources where the pair carries the tail
    set st 0.2
    for {set i 0} {$i < 40} {incr i} {
        set tail [lobuf::current $tables $n $corner [dict get $design tail] $st $vref]
        set drain [expr {$vdd - 1e-6 * $tail / 2.0 * [lobuf::ohms [dict get $design load]]}]
        set source [expr {$vb1 - [lobuf::vgs $tables $n $corner [dict get $design pair] [expr {$drain - $st}] [expr {$tail / 2.0}]]}]
        if {$source < 0.1} {
            error "input pair: its sources sit at [format %.3f $source] V, below the tables' lowest VDS of 0.1 V for its tail"
        }
        set moved [expr {abs($source - $st)}]
        set st $source
        if {$moved < 1e-6} {
            break
        }
    }
    settled $moved "the input pair"

    # Settle the balun: the common-source half sets the current, and the
    # follower with its gate at VDD sets the output node
    set x 0.5
    for {set i 0} {$i < 40} {incr i} {
        set current [lobuf::current $tables $n $corner [dict get $design amplifier] $x $vb2]
        set s5 [expr {$vdd - [lobuf::vgs $tables $n $corner [dict get $design follower] [expr {$vdd - 0.5}] $current]}]
        set x_new [expr {$s5 - 1e-6 * $current * [lobuf::ohms [dict get $design source_resistor]]}]
        if {$x_new < 0.1} {
            error "balun: its output node sits at [format %.3f $x_new] V, below the tables' lowest VDS of 0.1 V"
        }
        set moved [expr {abs($x_new - $x)}]
        set x $x_new
        if {$moved < 1e-6} {
            break
        }
    }
    settled $moved "the balun"
    return [dict create vref $vref vbp $vbp feed $feed vsg $vsg vb1 $vb1 vb2 $vb2 biases [list $bias1 $bias2] \
                tail $tail st $st drain $drain current $current s5 $s5 x $x]
}

# Refuse an operating point that still moves
proc padriver::settled {moved what} {
    if {$moved >= 1e-4} {
        error "the operating point of $what did not settle: it still moves by [format %.3g [expr {1000 * $moved}]] mV"
    }
}

# Admittance in S of a capacitor in fF at 2.45 GHz
proc padriver::cap {ff} {
    variable f_rf
    return [list 0.0 [expr {2 * acos(-1) * $f_rf * 1e-15 * $ff}]]
}

# Series admittance of two
proc padriver::series {a b} {
    return [complex::invert [complex::add [complex::invert $a] [complex::invert $b]]]
}

# Capacitance in fF to the substrate at each end of an rppd bar, as the
# kit's model puts half the body and one head at each end
proc padriver::rppd_end_ff {sizes} {
    set model [list .subckt rppd]
    foreach name {cax cpx lhead} {
        set $name [expr {1e6 * [sizing::kit_parameter resistors_mod.lib $model $name]}]
    }
    set width [dict get $sizes width]
    set reach [expr {[dict get $sizes length] + $lhead}]
    return [expr {1e9 * ($cax * 0.5 * $reach * $width + $cpx * ($reach + $width))}]
}

# Small-signal figures of a transistor group at a bias: gm, gds in S and
# Cgg, Cgd, Cdd, Cdg in fF
proc padriver::small {tables corner sizes vds vgs} {
    set row [lobuf::row $tables sg13_lv_nmos $corner $sizes $vds $vgs]
    set width [sizing::width $sizes]
    set current [lobuf::current $tables sg13_lv_nmos $corner $sizes $vds $vgs]
    set figures [dict create id $current gm [expr {1e-6 * [dict get $row gm/ID] * $current}] gmid [dict get $row gm/ID] \
                     gds [expr {1e-6 * [dict get $row gds/W] * $width}]]
    foreach key {Cgg Cgd Cdd Cdg} {
        dict set figures [string tolower $key] [expr {[dict get $row $key/W] * $width}]
    }
    return $figures
}

# Voltages at 2.45 GHz of a differential input of 1 V, INP at +0.5 V and
# INN at -0.5 V, each gate loaded by what it drives, Miller included. The
# pair's sources sit at AC ground. Each device is a dict of small; the
# passives are conductances in S and capacitances in fF. Returns the node
# voltages and each input's admittance.
proc padriver::solve {devices passives} {
    variable miller_passes
    variable body
    variable port_ohm
    dict with passives {}
    set pair [dict get $devices pair]
    set m5 [dict get $devices follower]
    set m6 [dict get $devices amplifier]
    set y_out [series [cap $output] [list [expr {1.0 / $port_ohm}] 0.0]]
    set jw [lindex [cap 1.0] 1]
    set y_feed [list $feed [expr {$jw * $feed_ff}]]

    # Start with no Miller share and repeat with the last voltages
    set ratio_p {0.0 0.0}
    set ratio_n {0.0 0.0}
    set ratio_5 {0.0 0.0}
    set ratio_6 {0.0 0.0}
    for {set pass 0} {$pass < $miller_passes} {incr pass} {
        # Load each input gate behind its coupling capacitor
        set result {}
        foreach side {p n} sign {0.5 -0.5} {
            set ratio [set ratio_$side]
            set c_gate [complex::add [list [dict get $pair cgg] 0.0] [complex::multiply {-1.0 0.0} \
                            [complex::multiply [list [dict get $pair cgd] 0.0] $ratio]]]
            set y_gate [complex::add $y_feed [complex::multiply [list 0.0 $jw] $c_gate]]
            set y_input [series [cap $input] $y_gate]
            set gate [complex::multiply [list $sign 0.0] [complex::divide [cap $input] [complex::add [cap $input] $y_gate]]]
            dict set result y_$side $y_input
            dict set result g$side $gate
        }

        # Load the balun gates behind their couplings: G5 sees Cgs against
        # its source, G6 sees Cgd against the output node
        set c5 [complex::add [list [dict get $m5 cgg] 0.0] [complex::multiply \
                    [list [expr {-([dict get $m5 cgg] - [dict get $m5 cgd])}] 0.0] $ratio_5]]
        set y5 [complex::add $y_feed [complex::multiply [list 0.0 $jw] $c5]]
        set c6 [complex::add [list [dict get $m6 cgg] 0.0] [complex::multiply [list [expr {-[dict get $m6 cgd]}] 0.0] $ratio_6]]
        set y6 [complex::add $y_feed [complex::multiply [list 0.0 $jw] $c6]]

        # Solve the pair drains, DN from INP's device into G6 and DP from INN's into G5
        set drains {}
        foreach {drain gate y_gate} [list dn [dict get $result gp] $y6 dp [dict get $result gn] $y5] {
            set y_node [complex::add [list [expr {$load + [dict get $pair gds]}] 0.0] \
                            [complex::add [cap [expr {[dict get $pair cdd] + $load_ff}]] [series [cap $coupling] $y_gate]]]
            set drive [complex::multiply [list [expr {-[dict get $pair gm]}] [expr {$jw * [dict get $pair cdg]}]] $gate]
            set v [complex::divide $drive $y_node]
            dict set result $drain $v
            set share [complex::divide [cap $coupling] [complex::add [cap $coupling] $y_gate]]
            dict set result [dict get {dn g6 dp g5} $drain] [complex::multiply $v $share]
        }

        # Solve the balun nodes S5 and X from two node equations
        set g5 [dict get $result g5]
        set g6 [dict get $result g6]
        set cgs5 [expr {[dict get $m5 cgg] - [dict get $m5 cgd]}]
        set a11 [list [expr {$resistor + [dict get $m5 gm] * (1.0 + $body) + [dict get $m5 gds]}] [expr {$jw * $cgs5}]]
        set a12 [list [expr {-$resistor}] 0.0]
        set b1 [complex::multiply [list [dict get $m5 gm] [expr {$jw * $cgs5}]] $g5]
        set a21 [list [expr {-$resistor}] 0.0]
        set a22 [complex::add [list [expr {$resistor + [dict get $m6 gds]}] [expr {$jw * [dict get $m6 cdd]}]] $y_out]
        set b2 [complex::multiply [list [expr {-[dict get $m6 gm]}] [expr {$jw * [dict get $m6 cdg]}]] $g6]
        set det [complex::add [complex::multiply $a11 $a22] [complex::multiply {-1.0 0.0} [complex::multiply $a12 $a21]]]
        set s5 [complex::divide [complex::add [complex::multiply $b1 $a22] [complex::multiply {-1.0 0.0} [complex::multiply $a12 $b2]]] $det]
        set x [complex::divide [complex::add [complex::multiply $a11 $b2] [complex::multiply {-1.0 0.0} [complex::multiply $a21 $b1]]] $det]
        dict set result s5 $s5
        dict set result x $x
        dict set result out [complex::multiply $x [complex::multiply $y_out [list $port_ohm 0.0]]]

        # Keep the Miller shares for the next pass
        set ratio_p [complex::divide [dict get $result dn] [dict get $result gp]]
        set ratio_n [complex::divide [dict get $result dp] [dict get $result gn]]
        set ratio_5 [complex::divide $s5 $g5]
        set ratio_6 [complex::divide $x $g6]
    }
    return $result
}

# Impedance in ohm that OUT sees, with the balun's gates at AC ground
proc padriver::output_impedance {devices passives} {
    variable body
    set m5 [dict get $devices follower]
    set m6 [dict get $devices amplifier]
    set jw [lindex [cap 1.0] 1]
    set source [list [expr {[dict get $m5 gm] * (1.0 + $body) + [dict get $m5 gds]}] \
                    [expr {$jw * ([dict get $m5 cgg] - [dict get $m5 cgd])}]]
    set follower [complex::invert [complex::add [list [expr {1.0 / [dict get $passives resistor]}] 0.0] [complex::invert $source]]]
    set node [complex::add $follower [list [dict get $m6 gds] [expr {$jw * [dict get $m6 cdd]}]]]
    return [complex::add [complex::invert $node] [complex::invert [cap [dict get $passives output]]]]
}

# Operating point, gain to 50 ohm, input capacitance and S22 of a sized design
proc padriver::predict {design inputs tables {corner tt} {vdd 1.2}} {
    variable reference
    variable port_ohm
    set op [bias $design $tables $corner $vdd]
    set prediction [dict merge [dict create corner $corner vdd $vdd] $op]

    # Look up the pair and the balun at their bias
    set half [expr {[dict get $op tail] / 2.0}]
    set vgs [lobuf::vgs $tables sg13_lv_nmos $corner [dict get $design pair] [expr {[dict get $op drain] - [dict get $op st]}] $half]
    set devices [dict create pair [small $tables $corner [dict get $design pair] [expr {[dict get $op drain] - [dict get $op st]}] $vgs]]
    dict set devices amplifier [small $tables $corner [dict get $design amplifier] [dict get $op x] [dict get $op vb2]]
    set vgs5 [expr {$vdd - [dict get $op s5]}]
    dict set devices follower [small $tables $corner [dict get $design follower] [expr {$vdd - [dict get $op s5]}] $vgs5]
    set passives [dict create load [expr {1.0 / [lobuf::ohms [dict get $design load]]}] \
                      feed [expr {1.0 / [lobuf::ohms [dict get $design gate_feed]]}] \
                      resistor [expr {1.0 / [lobuf::ohms [dict get $design source_resistor]]}]]
    foreach group {input coupling output} {
        dict set passives $group [lobuf::farads [dict get $design $group]]
    }
    dict set passives feed_ff [rppd_end_ff [dict get $design gate_feed]]
    dict set passives load_ff [rppd_end_ff [dict get $design load]]
    set solution [solve $devices $passives]
    dict set prediction devices $devices

    # Take each side's input capacitance and the larger
    set omega [lindex [cap 1e15] 1]
    foreach side {p n} {
        dict set prediction cin${side}_ff [expr {1e15 * [lindex [dict get $solution y_$side] 1] / $omega}]
    }
    dict set prediction cin_ff [expr {max([dict get $prediction cinp_ff], [dict get $prediction cinn_ff])}]

    # Take the stage gains and the gain from the differential input to 50 ohm
    foreach {name node} {dn dn dp dp g5 g5 g6 g6 s5 s5 x x out out} {
        dict set prediction ${name}_v [complex::magnitude [dict get $solution $node]]
    }
    dict set prediction gain_db [expr {20 * log10([complex::magnitude [dict get $solution out]])}]

    # Reflect OUT against 50 ohm
    set z [output_impedance $devices $passives]
    set gamma [complex::divide [complex::add $z [list -$port_ohm 0.0]] [complex::add $z [list $port_ohm 0.0]]]
    dict set prediction z_out $z
    dict set prediction s22_db [expr {20 * log10([complex::magnitude $gamma])}]

    # Add up the reference, its feed, the gate biases, the tail and the balun
    dict set prediction idd_ua [expr {$reference + [dict get $op feed] + [tcl::mathop::+ {*}[dict get $op biases]]
                                      + [dict get $op tail] + [dict get $op current]}]
    return $prediction
}

# Whole subcircuit text of the driver
proc padriver::netlist {design source} {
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

# Sizes and prediction as a plain text table
proc padriver::report {design inputs prediction} {
    variable kinds
    set lines [list [format "%-18s %-13s %8s %7s %8s %6s" Group Device "Wf (um)" "L (um)" Fingers Units]]
    dict for {group info} $kinds {
        lassign $info kind model
        set sizes [dict get $design $group]
        switch -- $kind {
            transistor {
                lappend lines [format "%-18s %-13s %8.2f %7.2f %8d %6d" $group $model [dict get $sizes finger_width] \
                                   [dict get $sizes length] [dict get $sizes fingers] [dict get $sizes units]]
            }
            resistor {
                lappend lines [format "%-18s %-13s %8.2f %7.2f %15s" $group $model [dict get $sizes width] \
                                   [dict get $sizes length] [format "%.1f ohm" [lobuf::ohms $sizes]]]
            }
            capacitor {
                lappend lines [format "%-18s %-13s %8.2f %7.2f %15s" $group $model [dict get $sizes width] \
                                   [dict get $sizes length] [format "%d x %.1f fF" [dict get $sizes units] \
                                   [expr {[lobuf::farads $sizes] / [dict get $sizes units]}]]]
            }
        }
    }
    set p $prediction
    set devices [dict get $p devices]
    lappend lines "" [format "%-44s %s" "Predicted at [dict get $p corner], [dict get $p vdd] V" Value]
    foreach {label device} {"Input pair, each device" pair "Balun follower XM5" follower "Balun common source XM6" amplifier} {
        set d [dict get $devices $device]
        lappend lines [format "%-44s %s" "$label, current and gm" \
                           [format "%.1f uA, %.2f mS at gm/ID %.2f 1/V" [dict get $d id] [expr {1e3 * [dict get $d gm]}] [dict get $d gmid]]]
        lappend lines [format "%-44s %s" "$label, Cgg and Cgd" [format "%.1f fF, %.1f fF" [dict get $d cgg] [dict get $d cgd]]]
    }
    set budget [dict get $inputs budget]
    set shares [list "Current of the reference and gate biases" \
                    [expr {10.0 + [dict get $p feed] + [tcl::mathop::+ {*}[dict get $p biases]]}] \
                    "Current of the input pair's tail" [dict get $p tail] "Current of the balun" [dict get $p current]]
    foreach {label value} $shares {
        lappend lines [format "%-44s %s" $label [format "%.1f uA, %.1f %% of the budget" $value [expr {100.0 * $value / $budget}]]]
    }
    foreach {label value} [list \
            "Pair gate bias, sources and drains" [format "%.3f V, %.3f V, %.3f V" [dict get $p vb1] [dict get $p st] [dict get $p drain]] \
            "Balun gate bias, follower source, node X" [format "%.3f V, %.3f V, %.3f V" [dict get $p vb2] [dict get $p s5] [dict get $p x]] \
            "Input capacitance of INP and INN" [format "%.1f fF, %.1f fF" [dict get $p cinp_ff] [dict get $p cinn_ff]] \
            "Pair drains DN and DP, per volt of input" [format "%.3f, %.3f" [dict get $p dn_v] [dict get $p dp_v]] \
            "Balun gates G6 and G5, per volt of input" [format "%.3f, %.3f" [dict get $p g6_v] [dict get $p g5_v]] \
            "Output node X and OUT, per volt of input" [format "%.3f, %.3f" [dict get $p x_v] [dict get $p out_v]] \
            "Gain from the differential input to 50 ohm" [format "%.2f dB" [dict get $p gain_db]] \
            "OUT impedance" [format "%.1f %+.1fj ohm" {*}[dict get $p z_out]] \
            "OUT S22" [format "%.1f dB" [dict get $p s22_db]] \
            "Supply current" [format "%.1f uA of a budget of %s uA" [dict get $p idd_ua] $budget]] {
        lappend lines [format "%-44s %s" $label $value]
    }
    return [join $lines \n]
}

# Simulate a written netlist at tt: an operating point for the branch
# currents and the zin bench for the gain and the input capacitance, each
# compared with its prediction
proc padriver::check {design prediction netlist folder bench} {
    set netlist [file normalize $netlist]
    set header [join [list [kit::header tt] ".include $netlist"] \n]
    set deck [kit::bench_deck $bench $header "zin bench"]
    set instances {tail xmt pair_p xm1p pair_n xm1n balun xm6}
    set saved [lmap {name instance} $instances {string cat "@n.xdut.$instance.nsg13_lv_nmos\[ids\]"}]
    set op [list "PA driver operating point for check-sizing" $header ".param vdd=1.2" \
                "VDD vdd 0 {vdd}" "IREF vdd ibias 10u" "VIP inp 0 0" "VIN inn 0 0" "ROUT out 0 50" \
                "XDUT vdd 0 inp inn out ibias [dict get $design cell]" ".control" "save all [join $saved]" "op"]
    foreach {name instance} $instances {
        lappend op "let $name = 1e6*abs(@n.xdut.$instance.nsg13_lv_nmos\[ids\])" "print $name"
    }
    foreach name {vb1 vb2 st dp x} {
        lappend op "let $name = v(xdut.$name)" "print $name"
    }
    lappend op "let idd_ua = -1e6*i(vdd)" "print idd_ua" ".endc" ".end"
    set names [concat [dict keys $instances] {vb1 vb2 st dp x idd_ua}]
    set simulated [kit::expect [kit::printed [kit::run [file join $folder op] op [join $op \n]]] $names "operating point"]
    puts "check-sizing: operating point simulated"
    set zin [kit::expect [kit::printed [kit::run [file join $folder zin] zin $deck]] {cinp_ff cinn_ff cin_ff gain_db} "zin bench"]
    puts "check-sizing: zin bench simulated"

    # Hold each branch to the current tolerance
    set lines [list [format "%-30s %12s %12s %9s" Figure Predicted Simulated Error]]
    set misses {}
    set results {}
    set half [expr {[dict get $prediction tail] / 2.0}]
    foreach {label name predicted} [list "tail XMT" tail [dict get $prediction tail] "input pair XM1P" pair_p $half \
                                        "input pair XM1N" pair_n $half "balun XM5 and XM6" balun [dict get $prediction current]] {
        set value [dict get $simulated $name]
        set error [sizecheck::error_of $predicted $value]
        lappend results $label $error
        set pair [lmap current [list $predicted $value] {format "%.1f uA" $current}]
        lappend lines [format "%-30s %12s %12s %9s" $label {*}$pair [sizecheck::error_text $error]]
        if {![sizecheck::current_ok $error]} {
            lappend misses "MISS $label: predicted [lindex $pair 0], simulated [lindex $pair 1] ([sizecheck::error_text $error])"
        }
    }

    # Hold the gain to the gain tolerance
    set difference [expr {[dict get $zin gain_db] - [dict get $prediction gain_db]}]
    lappend lines [format "%-30s %12s %12s %9s" "gain to 50 ohm" [format "%.2f dB" [dict get $prediction gain_db]] \
                       [format "%.2f dB" [dict get $zin gain_db]] [format "%+.2f dB" $difference]]
    if {![sizecheck::gain_ok $difference]} {
        lappend misses [format "MISS gain to 50 ohm: predicted %.2f dB, simulated %.2f dB (%+.2f dB)" \
                            [dict get $prediction gain_db] [dict get $zin gain_db] $difference]
    }

    # Hold each input capacitance to the same tolerance
    foreach side {p n} {
        set label "input capacitance IN[string toupper $side]"
        set predicted [dict get $prediction cin${side}_ff]
        set value [dict get $zin cin${side}_ff]
        set error [sizecheck::error_of $predicted $value]
        lappend lines [format "%-30s %12s %12s %9s" $label [format "%.1f fF" $predicted] [format "%.1f fF" $value] \
                           [sizecheck::error_text $error]]
        if {![sizecheck::current_ok $error]} {
            lappend misses [format "MISS %s: predicted %.1f fF, simulated %.1f fF (%s)" $label $predicted $value [sizecheck::error_text $error]]
        }
    }
    lappend lines [format "%-30s %12s %12s %9s" "supply current" [format "%.1f uA" [dict get $prediction idd_ua]] \
                       [format "%.1f uA" [dict get $simulated idd_ua]] shown]
    foreach {label key name} {"pair gate bias" vb1 vb1 "balun gate bias" vb2 vb2 "pair sources" st st "pair drains" drain dp
                              "balun output node" x x} {
        lappend lines [format "%-30s %12s %12s %9s" $label [format "%.3f V" [dict get $prediction $key]] \
                           [format "%.3f V" [dict get $simulated $name]] shown]
    }
    set worst [sizecheck::worst $results]
    lappend lines "worst branch: [lindex $worst 0] ([sizecheck::error_text [lindex $worst 1]])"
    return [dict create lines $lines misses $misses simulated $simulated zin $zin]
}

blocks::register padriver {
    inputs padriver::check_inputs
    size padriver::size
    netlist padriver::netlist
    sizes lobuf::sizes
    report padriver::report
    check padriver::check
    bench benches/padriver/zin.sp
}

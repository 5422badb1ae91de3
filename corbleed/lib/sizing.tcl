# Mixer sizing from design inputs

namespace eval sizing {
    # Grid of finger widths and resistor lengths, in um
    variable grid 0.01

    # Reference current into IBIAS in uA, and the branches beside it that
    # mirror it 1:1 (the VBP diode and the VLO feed)
    variable reference 10.0
    variable branches 2

    # Tones of the gain prediction, in Hz
    variable f_if 350e6
    variable f_lo 2.1e9
    variable f_rf 2.45e9

    # Points over a quarter LO period in the switching efficiency
    variable steps 24

    # Passes of sizing, each from the operating point of the last
    variable passes 4

    # The rppd model adds 6 nm to the drawn width twice, once in the
    # subcircuit and once in the r3_cmc model
    variable rppd_width_offset 0.012

    # Kit model files read so far, by path
    variable model_texts {}
}

# Value of a parameter in a kit model file, within a library section
# (.LIB NAME) or a subcircuit (.subckt NAME) when one is named
proc sizing::kit_parameter {file section name} {
    variable model_texts
    set path [file join [kit::root] libs.tech ngspice models $file]
    if {![dict exists $model_texts $path]} {
        set handle [open $path]
        dict set model_texts $path [read $handle]
        close $handle
    }
    set text [dict get $model_texts $path]
    if {$section ne ""} {
        lassign $section kind title
        set end [dict get {.LIB .ENDL .subckt .ends} $kind]
        if {![regexp -nocase "\\$kind\\s+$title\\M(.*?)\\$end" $text -> text]} {
            error "$path holds no $kind $title"
        }
    }
    if {![regexp -nocase "(?:^|\[\\s+(\])$name\\s*=\\s*(\[0-9.\]+(?:e\[+-\]?\[0-9\]+)?)" $text -> value]} {
        error "$path holds no parameter $name[expr {$section eq "" ? "" : " in $section"}]"
    }
    return $value
}

# Sheet resistance in ohm and head resistance in ohm um of rppd at 27 C
proc sizing::rppd {} {
    return [list [kit_parameter cornerRES.lib {.LIB res_typ} rsh_rppd] \
                [expr {1e6 * [kit_parameter resistors_mod.lib {.subckt rppd} rzspec]}]]
}

# Resistance in ohm of an rppd bar
proc sizing::rppd_ohm {width length} {
    variable rppd_width_offset
    lassign [rppd] sheet end
    return [expr {$sheet * $length / ($width + $rppd_width_offset) + 2.0 * $end / $width}]
}

# Length in um of an rppd bar of a resistance, on the grid
proc sizing::rppd_length {ohm width what} {
    variable rppd_width_offset
    lassign [rppd] sheet end
    set heads [expr {2.0 * $end / $width}]
    set length [snap [expr {($ohm - $heads) * ($width + $rppd_width_offset) / $sheet}]]
    lassign [dict get $::design::limits resistor length] low high
    if {$length < $low || $length > $high} {
        error "$what of $ohm ohm at $width um width needs a length of $length um, outside the kit's $low to $high um"
    }
    return $length
}

# Capacitance in fF of a cap_cmim plate
proc sizing::cmim_ff {width length} {
    set area [expr {1e15 * [kit_parameter cornerCAP.lib {.LIB cap_typ} cap_carea]}]
    set edge [expr {1e15 * [kit_parameter capacitors_mod.lib "" CJSW]}]
    return [expr {$area * $width * $length + $edge * 2.0 * ($width + $length)}]
}

# Round a size to the grid
proc sizing::snap {value} {
    variable grid
    return [format %.6g [expr {round($value / $grid) * $grid}]]
}

# Current in uA of a number of fingers of a width at a gm/ID, VDS and length
proc sizing::carried {tables device corner length vds gmid fingers finger_width} {
    set row [tables::lookup $tables $device $corner $finger_width $length $vds $gmid]
    return [expr {$finger_width * $fingers * [dict get $row ID/W]}]
}

# Finger width that carries a current over a number of fingers at a gm/ID.
# The kit's current per width rises with the finger width, so the width is
# found by bisection over the tables' finger widths.
proc sizing::finger_width {tables device corner length vds gmid fingers current what} {
    set widths [dict get [tables::read [tables::path $tables $device $corner]] widths]
    set low [lindex $widths 0]
    set high [lindex $widths end]
    set carried [list carried $tables $device $corner $length $vds $gmid $fingers]
    set least [{*}$carried $low]
    set most [{*}$carried $high]
    if {$current < $least} {
        error "$what: [format %.3g $current] uA over $fingers fingers at gm/ID $gmid needs fingers narrower than the tables' $low um; raise gm/ID or use fewer fingers"
    }
    if {$current > $most} {
        error "$what: [format %.3g $current] uA over $fingers fingers at gm/ID $gmid needs fingers wider than the tables' $high um; lower gm/ID or use more fingers"
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$carried $middle] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [snap [expr {0.5 * ($low + $high)}]]
}

# Finger counts of the mirrors from the budget and the bleed ratio
proc sizing::counts {inputs} {
    variable branches
    variable reference
    set budget [dict get $inputs budget]
    set ratio [dict get $inputs bleed_ratio]
    set per_unit [dict get $inputs input fingers]

    # Each input finger mirrors the reference once
    set side [expr {($budget - (1 + $branches) * $reference) / 2.0}]
    set input [expr {$per_unit * int(floor($side / ($reference * $per_unit) + 1e-9))}]
    if {$input < $per_unit} {
        error "a budget of $budget uA leaves [format %.4g $side] uA for each side, less than one input unit of [expr {$per_unit * $reference}] uA"
    }

    # Each bleed unit mirrors the reference once
    return [dict create input $input bleed [bleed_units $ratio [expr {$input * $reference}] $reference $input]]
}

# Bleed units that carry a ratio of the input current
proc sizing::bleed_units {ratio input_current unit_current most} {
    set units [expr {int(round($ratio * $input_current / $unit_current))}]
    if {$ratio > 0 && $units == 0} {
        error "a bleed ratio of [format %.4g [expr {100.0 * $ratio}]] % is less than half of one bleed unit, [format %.3g [expr {100.0 * $unit_current / $input_current}]] % at this budget"
    }
    if {$units >= $most} {
        error "a bleed ratio of [format %.4g [expr {100.0 * $ratio}]] % leaves no current for the switches"
    }
    return $units
}

# Sized design of the inputs, with the prediction at its operating point
proc sizing::size {inputs tables {corner tt} {vdd 1.2}} {
    variable passes
    variable reference
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set counts [counts $inputs]
    set switch_current [expr {$reference * ([dict get $counts input] - [dict get $counts bleed])}]

    # Resistors and capacitors
    set design [dict create cell [dict get $inputs cell] kit [dict get $inputs kit] reuse [dict get $inputs reuse]]
    foreach group {match gate_bias lo_bias load} {
        set width [dict get $inputs $group width]
        dict set design $group [dict create width $width \
            length [rppd_length [dict get $inputs $group ohm] $width "$group resistor"]]
    }
    foreach group {coupling vbn_bypass vbp_bypass vlo_bypass} {
        dict set design $group [dict create width [dict get $inputs $group width] length [dict get $inputs $group length]]
    }
    set load [rppd_ohm [dict get $design load width] [dict get $design load length]]

    # First guess of the operating point
    set vs 0.4
    set vrf [expr {$vdd - 1e-6 * $load * $switch_current}]
    set finger_current $reference
    set unit_current $reference
    set input [dict get $inputs input]
    set bleed [dict get $inputs bleed]
    set switch [dict get $inputs switch]
    set last {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        set input_width [finger_width $tables $n $corner [dict get $input length] $vs \
                             [dict get $input gm_id] 1 $finger_current "input NMOS"]
        set bleed_width [finger_width $tables $p $corner [dict get $bleed length] [expr {$vdd - $vs}] \
                             [dict get $bleed gm_id] [dict get $bleed fingers] $unit_current "bleed PMOS"]
        set switch_fingers [expr {[dict get $switch fingers] * [dict get $switch units]}]
        set switch_width [finger_width $tables $n $corner [dict get $switch length] [expr {max($vrf - $vs, 0.1)}] \
                              [dict get $switch gm_id] $switch_fingers [expr {$switch_current / 2.0}] "switch"]

        dict set design input [dict create finger_width $input_width length [dict get $input length] \
            fingers [dict get $input fingers] units [expr {[dict get $counts input] / [dict get $input fingers]}]]
        dict set design bias_nmos [dict create finger_width $input_width length [dict get $input length] fingers 1 units 1]
        dict set design switch [dict create finger_width $switch_width length [dict get $switch length] \
            fingers [dict get $switch fingers] units [dict get $switch units]]
        dict set design replica [dict create finger_width $switch_width length [dict get $switch length] fingers 1 units 1]
        dict set design bias_pmos [dict create finger_width $bleed_width length [dict get $bleed length] \
            fingers [dict get $bleed fingers] units 1]
        if {[dict get $counts bleed] > 0} {
            dict set design bleed [dict create finger_width $bleed_width length [dict get $bleed length] \
                fingers [dict get $bleed fingers] units [dict get $counts bleed]]
        } else {
            foreach group $::design::bleeding {
                dict unset design $group
            }
        }

        # Size again at the predicted operating point until nothing moves.
        # Each bleed unit carries its mirror's current, which channel-length
        # modulation puts above the reference, so the unit count follows the
        # predicted currents.
        set prediction [predict $design $inputs $tables $corner $vdd]
        set vs [dict get $prediction vs]
        set vrf [dict get $prediction vrf]
        set finger_current [expr {[dict get $prediction input_ua] / [dict get $counts input]}]
        set unit_current [dict get $prediction vbp_branch_ua]
        if {[dict get $counts bleed] > 0} {
            set unit_current [expr {[dict get $prediction bleed_ua] / [dict get $counts bleed]}]
            dict set counts bleed [bleed_units [dict get $inputs bleed_ratio] [dict get $prediction input_ua] $unit_current [dict get $counts input]]
        }
        set switch_current [expr {[dict get $prediction input_ua] - [dict get $counts bleed] * $unit_current}]
        set sizes [list $input_width $bleed_width $switch_width [dict get $counts bleed]]
        if {$sizes eq $last} {
            break
        }
        set last $sizes
    }
    design::check $design "sized design"
    return [list $design $prediction]
}

# Whole channel width of a transistor group in um
proc sizing::width {sizes} {
    return [expr {[dict get $sizes finger_width] * [dict get $sizes fingers] * [dict get $sizes units]}]
}

# Table row of a transistor group at a bias
proc sizing::row {tables device corner sizes vds vgs} {
    return [tables::at_vgs $tables $device $corner [dict get $sizes finger_width] [dict get $sizes length] $vds $vgs]
}

# Drain current in uA of a transistor group
proc sizing::current {tables device corner sizes vds vgs} {
    return [expr {[width $sizes] * [dict get [row $tables $device $corner $sizes $vds $vgs] ID/W]}]
}

# VGS of a diode-connected group at a current in uA
proc sizing::diode {tables device corner sizes current} {
    return [tables::vgs_for $tables $device $corner [dict get $sizes finger_width] [dict get $sizes length] vgs \
                [expr {$current / [width $sizes]}]]
}

# State of one side at a differential LO voltage v on the switch gates:
# the common source of the pair settles where the pair carries what the
# input NMOS less the bleed PMOS deliver at that source voltage.
proc sizing::side {point v} {
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    dict with point {}
    set ceiling [lindex [tables::grid $n vgs] 1]
    set half [expr {abs($v) / 2.0}]
    set low 0.1
    set high [expr {$vlo + $half}]
    for {set i 0} {$i < 36} {incr i} {
        set vs [expr {0.5 * ($low + $high)}]
        set vds [expr {max($vrf - $vs, 0.1)}]
        set on [current $tables $n $corner $switch $vds [expr {min($vlo + $half - $vs, $ceiling)}]]
        set off [current $tables $n $corner $switch $vds [expr {max($vlo - $half - $vs, 0.0)}]]
        set tail [expr {[current $tables $n $corner $input $vs $vbn]
                        - ($bleed eq "" ? 0.0 : [current $tables $p $corner $bleed [expr {$vdd - $vs}] $vsg])}]
        if {$on + $off > $tail} {
            set low $vs
        } else {
            set high $vs
        }
    }
    if {$vs < 0.1 + 1e-6} {
        error "the switch sources fall to the tables' lowest VDS of 0.1 V at an LO of [format %.3f $v] V"
    }

    # Small-signal figures at this point of the LO cycle
    set row_n [row $tables $n $corner $input $vs $vbn]
    set gm [expr {1e-3 * [dict get $row_n gm/ID] * [dict get $row_n ID/W] * [width $input]}]
    set cdg [expr {[dict get $row_n Cdg/W] * [width $input]}]
    if {$bleed ne ""} {
        set row_p [row $tables $p $corner $bleed [expr {$vdd - $vs}] $vsg]
        set gm [expr {$gm + $coupling * 1e-3 * [dict get $row_p gm/ID] * [dict get $row_p ID/W] * [width $bleed]}]
        set cdg [expr {$cdg + $coupling * [dict get $row_p Cdg/W] * [width $bleed]}]
    }
    set c_drain 0.0
    foreach vgs [list [expr {min($vlo + $half - $vs, $ceiling)}] [expr {max($vlo - $half - $vs, 0.0)}]] {
        set c_drain [expr {$c_drain + [dict get [row $tables $n $corner $switch $vds $vgs] Cdd/W] * [width $switch]}]
    }
    set fraction [expr {($on - $off) / ($on + $off)}]
    return [dict create fraction [expr {$v < 0 ? -$fraction : $fraction}] gm $gm cdg $cdg vs $vs c_drain $c_drain]
}

# Figures of one side over an LO cycle of a peak differential drive: the
# switching efficiency (fundamental of the steered fraction over that of
# ideal switches), the conversion transconductance in mS (the mixing
# product's current over the IF voltage of one side), and the mean switch
# source voltage and drain capacitance of one output. The transconductors'
# drain current at the IF carries a part through their drain to gate
# transcapacitance, in quadrature with gm, which the switches convert too.
proc sizing::cycle {point drive} {
    variable steps
    variable f_if
    set pi [expr {acos(-1)}]
    set efficiency 0.0
    set conversion 0.0
    set quadrature 0.0
    set vs 0.0
    set c_drain 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set theta [expr {($k + 0.5) * $pi / (2.0 * $steps)}]
        set state [side $point [expr {$drive * cos($theta)}]]
        set efficiency [expr {$efficiency + [dict get $state fraction] * cos($theta)}]
        set conversion [expr {$conversion + [dict get $state gm] * [dict get $state fraction] * cos($theta)}]
        set quadrature [expr {$quadrature + 2 * $pi * $f_if * 1e-12 * [dict get $state cdg] * [dict get $state fraction] * cos($theta)}]
        set vs [expr {$vs + [dict get $state vs]}]
        set c_drain [expr {$c_drain + [dict get $state c_drain]}]
    }
    set weight [expr {$pi / (2.0 * $steps)}]
    return [dict create efficiency [expr {$efficiency * $weight}] conversion [expr {2.0 / $pi * hypot($conversion, $quadrature) * $weight}] \
                vs [expr {$vs / $steps}] c_drain [expr {$c_drain / $steps}]]
}

# Operating point, gain and LO feedthrough of a sized design
proc sizing::predict {design inputs tables {corner tt} {vdd 1.2}} {
    variable f_lo
    variable f_rf
    variable reference
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set pi [expr {acos(-1)}]
    set input [dict get $design input]
    set bias_nmos [dict get $design bias_nmos]
    set switch [dict get $design switch]
    set replica [dict get $design replica]
    set bias_pmos [dict get $design bias_pmos]
    set bleeds [design::bleeds $design]
    set load [rppd_ohm [dict get $design load width] [dict get $design load length]]

    # Bias voltages and currents, solved by repeated substitution
    set vbn [diode $tables $n $corner $bias_nmos $reference]
    set vbp [expr {$vdd - 0.6}]
    set vlo 0.8
    set vs 0.4
    for {set i 0} {$i < 60} {incr i} {
        set vbp_current [current $tables $n $corner $bias_nmos $vbp $vbn]
        set vsg [diode $tables $p $corner $bias_pmos $vbp_current]
        set vbp [expr {$vdd - $vsg}]
        set lo_current [current $tables $p $corner $bias_pmos [expr {$vdd - $vlo}] $vsg]
        set vnlo [diode $tables $n $corner $bias_nmos $lo_current]
        set vlo [expr {$vnlo + [diode $tables $n $corner $replica $lo_current]}]
        if {$vs < 0.1} {
            error "the switch sources sit at [format %.3f $vs] V, below the tables' lowest VDS of 0.1 V for the input NMOS"
        }
        set input_current [current $tables $n $corner $input $vs $vbn]
        set bleed_current [expr {$bleeds ? [current $tables $p $corner [dict get $design bleed] [expr {$vdd - $vs}] $vsg] : 0.0}]
        set switch_current [expr {$input_current - $bleed_current}]
        if {$switch_current <= 0} {
            error "the bleed PMOS carry [format %.4g $bleed_current] uA, all of the input NMOS current of [format %.4g $input_current] uA"
        }
        set vrf [expr {$vdd - 1e-6 * $load * $switch_current}]
        set per_switch [expr {$switch_current / 2.0 / [width $switch]}]
        set vgs_switch [tables::vgs_for $tables $n $corner [dict get $switch finger_width] [dict get $switch length] \
                            [expr {max($vrf - $vs, 0.1)}] $per_switch]
        set moved [expr {$vlo - $vgs_switch - $vs}]
        set vs [expr {$vs + 0.7 * $moved}]
        if {abs($moved) < 1e-6} {
            break
        }
    }
    if {abs($moved) >= 1e-4} {
        error "the operating point did not settle: the switch sources still move by [format %.3g [expr {1000 * $moved}]] mV"
    }

    # Small-signal figures at the operating point
    set vds_switch [expr {$vrf - $vs}]
    set row_n [row $tables $n $corner $input $vs $vbn]
    set gm_n [expr {1e-3 * [dict get $row_n gm/ID] * $input_current}]
    set row_s [row $tables $n $corner $switch $vds_switch $vgs_switch]
    set gm_s [expr {1e-3 * [dict get $row_s gm/ID] * $switch_current / 2.0}]
    set c_drain [expr {[dict get $row_s Cdd/W] * [width $switch]}]
    set gm_p 0.0
    set coupling 0.0
    if {$bleeds} {
        set bleed [dict get $design bleed]
        set row_p [row $tables $p $corner $bleed [expr {$vdd - $vs}] $vsg]
        set gm_p [expr {1e-3 * [dict get $row_p gm/ID] * $bleed_current}]
        if {[dict get $design reuse] eq "on"} {
            set c_couple [cmim_ff [dict get $design coupling width] [dict get $design coupling length]]
            set coupling [expr {$c_couple / ($c_couple + [dict get $row_p Cgg/W] * [width $bleed])}]
        }
    }
    set gm_total [expr {$gm_n + $coupling * $gm_p}]

    # Switching over the LO cycle at the LO drive
    set point [dict create tables $tables corner $corner vdd $vdd vbn $vbn vsg $vsg vlo $vlo vrf $vrf \
                   input $input switch $switch coupling $coupling bleed [expr {$bleeds ? $bleed : ""}]]
    set cycle [cycle $point [dict get $inputs lo_drive]]

    # Output pole from RL, the load and the two switch drains of each output
    set c_out [expr {[dict get $inputs output_load] + [dict get $cycle c_drain]}]
    set pole [expr {1.0 / (2 * $pi * $load * 1e-15 * $c_out)}]
    set z_rf [expr {$load / sqrt(1.0 + ($f_rf / $pole) ** 2)}]
    set z_lo [expr {$load / sqrt(1.0 + ($f_lo / $pole) ** 2)}]

    # Conversion gain from the IF pins to the outputs
    set gain [expr {[dict get $cycle conversion] * 1e-3 * $z_rf}]

    # LO feedthrough of the pairs' threshold mismatch
    set sigma_n [expr {sqrt(2.0) * [tables::avt $tables $n] / sqrt([width $input] * [dict get $input length])}]
    set sigma_p 0.0
    if {$bleeds} {
        set sigma_p [expr {sqrt(2.0) * [tables::avt $tables $p] / sqrt([width $bleed] * [dict get $bleed length])}]
    }
    set lo_sigma [expr {4.0 / $pi * $z_lo * 1e-3 * sqrt(($gm_n * $sigma_n) ** 2 + ($gm_p * $sigma_p) ** 2)}]

    return [dict create corner $corner vdd $vdd \
        input_ua $input_current bleed_ua [expr {$bleeds ? $bleed_current : ""}] switch_ua $switch_current \
        vbp_branch_ua $vbp_current vlo_branch_ua $lo_current \
        idd_ua [expr {$reference + $vbp_current + $lo_current + 2.0 * $input_current}] \
        ratio [expr {$bleed_current / $input_current}] \
        vbn $vbn vbp $vbp vs $vs vlo $vlo vrf $vrf \
        gm_n_ms $gm_n gm_p_ms [expr {$bleeds ? $gm_p : ""}] gm_switch_ms $gm_s coupling $coupling gm_total_ms $gm_total \
        gmid_n [dict get $row_n gm/ID] gmid_switch [dict get $row_s gm/ID] \
        gmid_p [expr {$bleeds ? [dict get $row_p gm/ID] : ""}] \
        load_ohm $load c_drain_ff $c_drain c_out_ff $c_out pole_ghz [expr {$pole / 1e9}] \
        cycle_point $point efficiency [dict get $cycle efficiency] conversion_ms [dict get $cycle conversion] vs_switching [dict get $cycle vs] \
        cg_db [expr {20.0 * log10($gain)}] \
        lo_sigma_mv $lo_sigma lo_3sigma_mv [expr {3.0 * $lo_sigma}]]
}

# Write the sized design for the layout scripts
proc sizing::write_sizes {design source output} {
    set lines [list "# Generated by corbleed size from $source. Do not edit." \
                   "cell [dict get $design cell]" "kit [dict get $design kit]" "reuse [dict get $design reuse]"]
    dict for {group sizes} $design {
        if {$group ni {cell kit reuse}} {
            lappend lines "$group {$sizes}"
        }
    }
    return [netlist::save "[join $lines \n]\n" $output]
}

# A figure with its unit, or absent
proc sizing::shown {value format unit} {
    if {$value eq ""} {
        return absent
    }
    return [string trim "[format $format $value] $unit"]
}

# Sizes and prediction as a plain text table
proc sizing::report {design inputs prediction} {
    set p $prediction
    set lines [list [format "%-11s %-13s %8s %7s %8s %6s" Group Device "Wf (um)" "L (um)" Fingers Units]]
    foreach group {input bias_nmos switch replica bleed bias_pmos} {
        if {![dict exists $design $group]} {
            lappend lines [format "%-11s %-13s %8s" $group [lindex [design::device $group] 1] absent]
            continue
        }
        set sizes [dict get $design $group]
        lappend lines [format "%-11s %-13s %8.2f %7.2f %8d %6d" $group [lindex [design::device $group] 1] \
            [dict get $sizes finger_width] [dict get $sizes length] [dict get $sizes fingers] [dict get $sizes units]]
    }
    foreach group {match gate_bias lo_bias load} {
        if {![dict exists $design $group]} {
            lappend lines [format "%-11s %-13s %8s" $group rppd absent]
            continue
        }
        set sizes [dict get $design $group]
        lappend lines [format "%-11s %-13s %8.2f %7.2f %15s" $group rppd [dict get $sizes width] [dict get $sizes length] \
            [format "%.1f ohm" [rppd_ohm [dict get $sizes width] [dict get $sizes length]]]]
    }
    lappend lines ""
    set rows {
        "Input NMOS XM1, XM2, each" input_ua %.1f uA
        "Bleed PMOS XMP1, XMP2, each" bleed_ua %.1f uA
        "Switch pair XM3+XM4, XM5+XM6, each" switch_ua %.1f uA
        "Bleed ratio" ratio_pct %.1f %
        "VBP branch" vbp_branch_ua %.1f uA
        "VLO branch" vlo_branch_ua %.1f uA
        "Supply current" idd_ua %.1f uA
        "VBN" vbn %.3f V
        "VBP" vbp %.3f V
        "Switch sources DN1, DN2" vs %.3f V
        "VLO, body effect left out" vlo %.3f V
        "Outputs, DC" vrf %.3f V
        "gm of each input NMOS" gm_n_ms %.3f mS
        "gm of each bleed PMOS" gm_p_ms %.3f mS
        "PMOS gate coupling" coupling %.3f ""
        "gm of each side" gm_total_ms %.3f mS
        "gm of each switch, balanced" gm_switch_ms %.3f mS
        "gm/ID of the input NMOS" gmid_n %.2f 1/V
        "gm/ID of each switch, balanced" gmid_switch %.2f 1/V
        "gm/ID of the bleed PMOS" gmid_p %.2f 1/V
        "RL" load_ohm %.1f ohm
        "Switch drain capacitance, each, balanced" c_drain_ff %.1f fF
        "Output capacitance, each side" c_out_ff %.1f fF
        "Output pole" pole_ghz %.3f GHz
        "Switch sources, mean over the LO cycle" vs_switching %.3f V
        "Switching efficiency" efficiency %.3f ""
        "Conversion transconductance" conversion_ms %.3f mS
        "Conversion gain" cg_db %.2f dB
        "LO feedthrough, one sigma" lo_sigma_mv %.2f mV
        "LO feedthrough, three sigma" lo_3sigma_mv %.2f mV
    }
    dict set p ratio_pct [expr {100 * [dict get $p ratio]}]
    lappend lines [format "%-40s %s" "Predicted at [dict get $p corner], [dict get $p vdd] V" Value]
    foreach {name key format unit} $rows {
        lappend lines [format "%-40s %s" $name [shown [dict get $p $key] $format $unit]]
    }
    return [join $lines \n]
}

package provide corbleed::sizing 0.1

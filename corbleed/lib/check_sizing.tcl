# Sizing check against ngspice

namespace eval sizecheck {
    # Allowed error of each branch current, as a fraction, and of the gain in dB
    variable current_tolerance 0.10
    variable gain_tolerance 1.0

    # Branches: name, predicted figure, PSP instances whose drain currents add up
    variable branches {
        "input NMOS XM1"     input_ua  {xm1.nsg13_lv_nmos}
        "input NMOS XM2"     input_ua  {xm2.nsg13_lv_nmos}
        "bleed current XMP1" bleed_ua  {xmp1.nsg13_lv_pmos}
        "bleed current XMP2" bleed_ua  {xmp2.nsg13_lv_pmos}
        "switch pair XM3+XM4" switch_ua {xm3.nsg13_lv_nmos xm4.nsg13_lv_nmos}
        "switch pair XM5+XM6" switch_ua {xm5.nsg13_lv_nmos xm6.nsg13_lv_nmos}
    }

    # Node voltages printed beside the currents
    variable nodes {vbn ibias vbp xdut.vbp vs xdut.dn1 vlo xdut.vlo vrf rfp}

    # Transconductances in mS printed beside them: the figure of the
    # prediction and the PSP instance
    variable transconductances {
        gm_n_ms xm1.nsg13_lv_nmos
        gm_p_ms xmp1.nsg13_lv_pmos
        gm_switch_ms xm3.nsg13_lv_nmos
    }
}

# Operating point deck of the schematic, with the bench's sources at rest
proc sizecheck::op_deck {netlist cell corner bleeds} {
    variable branches
    variable nodes
    variable transconductances
    set lines [list "Mixer operating point for check-sizing" [kit::header $corner] ".include $netlist" \
        ".param vdd=1.2" "VDD vdd 0 {vdd}" "IREF vdd ibias ${::sizing::reference}u" \
        "RSP 0 ifsp 100" "RSN 0 ifsn 100" "CIP ifsp ifp 100p" "CIN ifsn ifn 100p" \
        "VLO lodrive 0 0" "CLP lodrive lop 10p" "CLN lodrive lon 10p" \
        "CRP rfp 0 50f" "CRN rfn 0 50f" \
        "XDUT vdd 0 ifp ifn lop lon rfp rfn ibias $cell" ".control"]
    set saved {}
    foreach {name figure instances} $branches {
        if {$figure eq "bleed_ua" && !$bleeds} {
            continue
        }
        foreach instance $instances {
            lappend saved "@n.xdut.$instance\[ids\]"
        }
    }
    dict for {figure instance} $transconductances {
        if {$figure ne "gm_p_ms" || $bleeds} {
            lappend saved "@n.xdut.$instance\[gm\]"
        }
    }
    lappend lines "save all [join $saved]" "op"
    dict for {figure instance} $transconductances {
        if {$figure ne "gm_p_ms" || $bleeds} {
            lappend lines "let $figure = 1e3*abs(@n.xdut.$instance\[gm\])" "print $figure"
        }
    }
    set index 0
    foreach {name figure instances} $branches {
        incr index
        if {$figure eq "bleed_ua" && !$bleeds} {
            continue
        }
        set terms [lmap instance $instances {string cat "abs(@n.xdut.$instance\[ids\])"}]
        lappend lines "let branch$index = 1e6*([join $terms +])" "print branch$index"
    }
    foreach {name node} $nodes {
        lappend lines "let $name = v($node)" "print $name"
    }
    lappend lines "let idd_ua = -1e6*i(vdd)" "print idd_ua" ".endc" ".end"
    return [join $lines \n]
}

# Gain bench deck on the schematic: the bench with the kit's models and the netlist
proc sizecheck::gain_deck {bench netlist corner} {
    return [kit::bench_deck $bench [join [list [kit::header $corner] ".include $netlist"] \n] "gain bench"]
}

# Relative error of a simulated current against its prediction, or a word
# when a branch is absent from one or both
proc sizecheck::error_of {predicted simulated} {
    if {$predicted eq "" && $simulated eq ""} {
        return absent
    }
    if {$predicted eq "" || $simulated eq ""} {
        return unpaired
    }
    if {$predicted == 0} {
        error "a predicted current of zero cannot be compared; an absent branch has no figure"
    }
    return [expr {($simulated - $predicted) / double($predicted)}]
}

# Whether a branch error is within its tolerance
proc sizecheck::current_ok {error} {
    variable current_tolerance
    if {$error eq "absent"} {
        return 1
    }
    if {$error eq "unpaired"} {
        return 0
    }
    return [expr {abs($error) <= $current_tolerance}]
}

# Whether a gain difference in dB is within its tolerance
proc sizecheck::gain_ok {difference} {
    variable gain_tolerance
    return [expr {abs($difference) <= $gain_tolerance}]
}

# Branch with the largest error among {name error} pairs; a branch that is
# present on one side only counts as the worst
proc sizecheck::worst {results} {
    set worst {}
    set size -1
    foreach {name error} $results {
        switch -- $error {
            absent {set magnitude 0.0}
            unpaired {set magnitude Inf}
            default {set magnitude [expr {abs($error)}]}
        }
        if {$magnitude > $size} {
            set size $magnitude
            set worst [list $name $error]
        }
    }
    return $worst
}

# Simulated branch currents, node voltages and supply current at the operating point
proc sizecheck::simulate_op {folder netlist cell corner bleeds} {
    variable branches
    variable nodes
    set values [kit::printed [kit::run $folder op [op_deck $netlist $cell $corner $bleeds]]]
    set result {}
    set index 0
    foreach {name figure instances} $branches {
        incr index
        if {$figure eq "bleed_ua" && !$bleeds} {
            dict set result $name ""
            continue
        }
        dict set result $name [dict get [kit::expect $values branch$index "operating point"] branch$index]
    }
    foreach name [concat [dict keys $nodes] idd_ua] {
        dict set result $name [dict get [kit::expect $values $name "operating point"] $name]
    }
    variable transconductances
    foreach figure [dict keys $transconductances] {
        if {$figure ne "gm_p_ms" || $bleeds} {
            dict set result $figure [dict get [kit::expect $values $figure "operating point"] $figure]
        } else {
            dict set result $figure ""
        }
    }
    return $result
}

# Simulated conversion gain of the gain bench
proc sizecheck::simulate_gain {folder netlist corner bench} {
    set values [kit::printed [kit::run $folder gain [gain_deck $bench $netlist $corner]]]
    return [kit::expect $values {cg_db lo2_mvpk image_dbc} "gain bench"]
}

# Compare a prediction with the simulation; returns the report lines and the misses
proc sizecheck::compare {prediction simulated gain} {
    variable branches
    set lines {}
    set misses {}
    set results {}
    lappend lines [format "%-22s %12s %12s %9s" Branch "Predicted" "Simulated" "Error"]
    foreach {name figure instances} $branches {
        set predicted [dict get $prediction $figure]
        set value [dict get $simulated $name]
        set error [error_of $predicted $value]
        lappend results $name $error
        set shown [error_text $error]
        set pair [lmap current [list $predicted $value] {sizing::shown $current %.1f uA}]
        lappend lines [format "%-22s %12s %12s %9s" $name {*}$pair $shown]
        if {![current_ok $error]} {
            lappend misses "MISS $name: predicted [lindex $pair 0], simulated [lindex $pair 1] ($shown)"
        }
    }
    set difference [expr {[dict get $gain cg_db] - [dict get $prediction cg_db]}]
    lappend lines [format "%-22s %12s %12s %9s" "conversion gain" [format "%.2f dB" [dict get $prediction cg_db]] \
                       [format "%.2f dB" [dict get $gain cg_db]] [format "%+.2f dB" $difference]]
    if {![gain_ok $difference]} {
        lappend misses [format "MISS conversion gain: predicted %.2f dB, simulated %.2f dB (%+.2f dB)" \
                            [dict get $prediction cg_db] [dict get $gain cg_db] $difference]
    }
    foreach {label figure unit format} {VBN vbn V %.3f VBP vbp V %.3f "switch sources" vs V %.3f VLO vlo V %.3f
                                        "outputs, DC" vrf V %.3f "supply current" idd_ua uA %.1f
                                        "gm of XM1" gm_n_ms mS %.3f "gm of XMP1" gm_p_ms mS %.3f "gm of XM3" gm_switch_ms mS %.3f} {
        if {[dict exists $simulated $figure] && [dict exists $prediction $figure]} {
            set shown [lmap value [list [dict get $prediction $figure] [dict get $simulated $figure]] {
                sizing::shown $value $format $unit
            }]
            lappend lines [format "%-22s %12s %12s %9s" $label {*}$shown "shown"]
        }
    }
    set worst [worst $results]
    lappend lines "worst branch: [lindex $worst 0] ([error_text [lindex $worst 1]])"
    return [list $lines $misses $worst]
}

# A branch error for a report, in per cent or as its word
proc sizecheck::error_text {error} {
    if {[string is double -strict $error]} {
        return [format "%+.1f %%" [expr {100 * $error}]]
    }
    return $error
}

# Simulate a written netlist at tt, an operating point and the gain bench
# in run folders under a folder, and compare it with its prediction
proc sizecheck::check {design prediction netlist folder bench} {
    set netlist [file normalize $netlist]
    set simulated [simulate_op [file join $folder op] $netlist [dict get $design cell] tt [design::bleeds $design]]
    puts "check-sizing: operating point simulated"
    set gain [simulate_gain [file join $folder gain] $netlist tt [file normalize $bench]]
    puts "check-sizing: gain bench simulated"
    lassign [compare $prediction $simulated $gain] lines misses worst
    return [dict create simulated $simulated gain $gain lines $lines misses $misses worst $worst]
}

package provide corbleed::check_sizing 0.1

# Pair symmetry of the extracted block

namespace eval symmetry {
    # Cells with symmetry figures: the mixers' pairs, the LO buffer's
    # output lines and the PA driver's inputs
    variable cells {mixer mixer_hv lobuf padriver}

    # Pairs whose capacitance is compared, and their nets
    variable pairs {lo {lop lon} rf {rfp rfn}}

    # Rows of the project that hold each pair's mismatch
    variable rows {lo lo_cap_symmetry rf rf_cap_symmetry}

    # Output lines of the LO buffer, and the row that holds their difference
    variable lines {lop lon}
    variable line_row output_cap_symmetry

    # Inputs of the PA driver, and the row that holds their difference
    variable inputs {inp inn}
    variable input_row input_cap_symmetry

    # Multipliers of SPICE value suffixes
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
}

# Farads of a SPICE capacitance value
proc symmetry::farads {text} {
    variable suffixes
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnumk])f?$} $text -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $suffixes [string tolower $suffix]]}]
    }
    error "'$text' is not a capacitance"
}

# Capacitors of a subcircuit body, each as its two nets and farads
proc symmetry::capacitors {body} {
    set capacitors {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            error "capacitor line '[string trim $line]' has no value"
        }
        lassign $words name a b value
        if {[catch {farads $value} farads]} {
            error "capacitor $name: $farads"
        }
        lappend capacitors [list [noise::net $a] [noise::net $b] $farads]
    }
    return $capacitors
}

# Capacitance of each net to every other net, in fF, as a dict of dicts
proc symmetry::couplings {capacitors} {
    set couplings [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {$a eq $b} {
            continue
        }
        foreach {from to} [list $a $b $b $a] {
            set sum [expr {[dict exists $couplings $from $to] ? [dict get $couplings $from $to] : 0.0}]
            dict set couplings $from $to [expr {$sum + 1e15 * $farads}]
        }
    }
    return $couplings
}

# Total capacitance of a net in fF
proc symmetry::total {couplings net} {
    if {![dict exists $couplings $net]} {
        error "net [string toupper $net] is missing from the extracted netlist"
    }
    return [tcl::mathop::+ 0.0 {*}[dict values [dict get $couplings $net]]]
}

# Coupling of two nets in fF
proc symmetry::between {couplings a b} {
    if {[dict exists $couplings $a $b]} {
        return [dict get $couplings $a $b]
    }
    return 0.0
}

# Figures of the pairs: mean and mismatch of each, and the LO-to-RF coupling
# difference that leaks LO straight to the output
proc symmetry::figures {couplings} {
    variable pairs
    set figures [dict create]
    foreach {name nets} $pairs {
        lassign [lmap net $nets {total $couplings $net}] first second
        set mean [expr {($first + $second) / 2.0}]
        dict set figures ${name}_cap_ff $mean
        dict set figures ${name}_cap_mismatch_pct [expr {$mean > 0 ? 100.0 * abs($first - $second) / $mean : 0.0}]
    }
    set straight [expr {[between $couplings lop rfp] + [between $couplings lon rfn]}]
    set crossed [expr {[between $couplings lop rfn] + [between $couplings lon rfp]}]
    dict set figures lo_rf_coupling_mismatch_ff [expr {abs($straight - $crossed)}]
    return $figures
}

# Mean of two nets' totals and the magnitude of their difference in fF,
# under the names given for each
proc symmetry::two_nets {couplings nets mean difference} {
    lassign [lmap net $nets {total $couplings $net}] first second
    return [dict create $mean [expr {($first + $second) / 2.0}] \
                $difference [expr {abs($first - $second)}]]
}

# Largest value of a row in the sign-off files
proc symmetry::row_max {paths row} {
    set limits [crossings::limits $paths]
    if {![dict exists $limits $row max] || [dict get $limits $row max] eq ""} {
        error "no row $row with a max in [join $paths {, }]"
    }
    return [dict get $limits $row max]
}

# Figures of the LO buffer's output lines
proc symmetry::line_figures {couplings} {
    variable lines
    return [two_nets $couplings $lines out_cap_ff out_cap_difference_ff]
}

# Limit of the output lines' difference
proc symmetry::line_limit {paths} {
    variable line_row
    return [row_max $paths $line_row]
}

# Figures of the PA driver's inputs
proc symmetry::input_figures {couplings} {
    variable inputs
    return [two_nets $couplings $inputs in_cap_ff in_cap_difference_ff]
}

# Limit of the inputs' difference
proc symmetry::input_limit {paths} {
    variable input_row
    return [row_max $paths $input_row]
}

# Pair with the larger mismatch against its limit, from pairs of name,
# mismatch and limit
proc symmetry::worst {pairs} {
    set shares {}
    foreach {name mismatch limit} $pairs {
        if {$limit <= 0} {
            error "pair $name has no positive limit"
        }
        lappend shares $name [expr {double($mismatch) / $limit}]
    }
    if {![llength $shares]} {
        error "no pair to pick the worst of"
    }
    return [noise::largest $shares]
}

# Limit of each pair's mismatch from the rows of the sign-off files
proc symmetry::limits {paths} {
    variable rows
    set limits [crossings::limits $paths]
    set result {}
    foreach {pair row} $rows {
        if {![dict exists $limits $row max] || [dict get $limits $row max] eq ""} {
            error "no row $row with a max in [join $paths {, }]"
        }
        dict set result $pair [dict get $limits $row max]
    }
    return $result
}

# Figures of an extracted netlist file, the pairs of either mixer, the LO
# buffer's lines or the PA driver's inputs
proc symmetry::measure {netlist cell} {
    variable cells
    if {$cell ni $cells} {
        error "no symmetry figures for cell $cell"
    }
    lassign [noise::subcircuit [noise::contents $netlist] $cell] ports body
    set couplings [couplings [capacitors $body]]
    switch -- $cell {
        mixer - mixer_hv {return [figures $couplings]}
        lobuf {return [line_figures $couplings]}
        padriver {return [input_figures $couplings]}
    }
}

package provide corbleed::symmetry 0.1

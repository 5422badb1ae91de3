# Pair symmetry of the extracted block

namespace eval symmetry {
    # Cells whose pairs are compared
    variable cells {mixer mixer_hv}

    # Pairs whose capacitance is compared, and their nets
    variable pairs {lo {lop lon} rf {rfp rfn}}

    # Rows of the project that hold each pair's mismatch
    variable rows {lo lo_cap_symmetry rf rf_cap_symmetry}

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

# Figures of an extracted netlist file
proc symmetry::measure {netlist cell} {
    variable cells
    if {$cell ni $cells} {
        error "no symmetry figures for cell $cell"
    }
    lassign [noise::subcircuit [noise::contents $netlist] $cell] ports body
    return [figures [couplings [capacitors $body]]]
}

package provide corbleed::symmetry 0.1

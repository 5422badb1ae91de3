# Tests of the schematic report

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {crossings schematic} {
    source [file join $root corbleed lib $library.tcl]
}
set scratch [makeDirectory schematic_scratch]

# Write a file of lines into the scratch folder
proc written {name lines} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Configuration of two corners, a row with a lower limit, one with an
# upper limit and samples, and a stretch row
proc config {} {
    set limits [written small.limits.toml {
        {kind = "analog"} {[[corner]]} {name = "tt"} {[[corner]]} {name = "hot"}
        {[[spec]]} {name = "swing"} {figure = "drive.lo_vpk"} {min = 0.6} {unit = "V"}
        {[[spec]]} {name = "phase"} {figure = "drive.phase_error_deg"} {max = 3} {unit = "deg"} {samples = 40}
        {[[spec]]} {name = "tone"} {figure = "chain.lo2_dbc"} {stretch = true} {unit = "dBc"}}]
    return [written small.toml [list "include = \"$limits\""]]
}

# Values of a run as the report reads them
proc values {pairs} {
    set result {}
    foreach {row where value} $pairs {
        dict set result [list $row $where] $value
    }
    return $result
}

test schematic-1.1 {a swing just under its lower limit and a phase just over its upper limit are misses} -body {
    lassign [schematic::report small [config] [values {swing tt 0.61 swing hot 0.5999 phase {tt sample 1} 2.0
        phase {tt sample 2} 3.001 tone tt -20 tone hot -18}] run] text misses
    list $misses [regexp {swing at hot: 0.5999 V, 0.0001 past its limit} $text] [regexp {phase at tt sample 2: 3.001 deg} $text]
} -result {2 1 1}

test schematic-1.2 {values just inside both limits are met} -body {
    lassign [schematic::report small [config] [values {swing tt 0.6001 swing hot 0.7 phase {tt sample 1} 2.999
        tone tt -20 tone hot -18}] run] text misses
    list $misses [regexp {Every row with a limit that the schematic can show is met} $text]
} -result {0 1}

test schematic-2.1 {the worst value is the least margin, the worse one last} -body {
    schematic::worst {tt 0.7 hot 0.65} {min 0.6 max "" unit V}
} -result {hot 0.65}

test schematic-2.2 {the worst value is the least margin, the worse one first} -body {
    schematic::worst {hot 0.65 tt 0.7} {min 0.6 max "" unit V}
} -result {hot 0.65}

test schematic-2.3 {the worst of an upper limit is the greatest value, in both orders} -body {
    list [schematic::worst {a 1.0 b 2.5} {min "" max 3 unit deg}] [schematic::worst {b 2.5 a 1.0} {min "" max 3 unit deg}]
} -result {{b 2.5} {b 2.5}}

test schematic-2.4 {the worst of a row without a limit is its greatest value} -body {
    schematic::worst {tt -20 hot -18} {min "" max "" unit dBc}
} -result {hot -18}

test schematic-3.1 {a row without a value at a corner of the specification fails} -body {
    schematic::report small [config] [values {swing tt 0.7 tone tt -20 tone hot -18}] run
} -returnCodes error -result {the run holds no value of swing at hot}

test schematic-3.2 {a value at a corner that the specification does not hold fails} -body {
    schematic::report small [config] [values {swing tt 0.7 swing cold 0.7 swing hot 0.7}] run
} -returnCodes error -match glob -result {row swing mixes samples and corners, or names 'cold'*}

test schematic-3.3 {a missing values file fails} -body {
    crossings::values [file join $scratch none.csv] "run it" schematic
} -returnCodes error -match glob -result {values */none.csv are missing: run it}

test schematic-3.4 {a garbled values file fails} -body {
    crossings::values [written garbled.csv {row,where,value,unit,netlist {swing,tt,high,V,schematic}}] "" schematic
} -returnCodes error -match glob -result {values *garbled.csv, line 2: 'swing,tt,high,V,schematic' is not a row*}

test schematic-3.5 {a value of the extracted netlist is refused} -body {
    crossings::values [written layout.csv {row,where,value,unit,netlist {swing,tt,0.7,V,layout}}] "" schematic
} -returnCodes error -match glob -result {*'swing' at tt comes from the layout, not the schematic}

test schematic-3.6 {a configuration without its limits file fails} -body {
    schematic::specification [written nolimits.toml {{include = "signoff/none.limits.toml"}}]
} -returnCodes error -match glob -result {limits file signoff/none.limits.toml of */nolimits.toml is missing}

cleanupTests

# Corner crossing report

namespace eval crossings {
    # Specification rows of the report, in its column order
    variable rows {supply_current conversion_gain if_s11 image_level lo2_level if_pin_bias}

    # Corners of the study: the specification's crossings of slow and cold
    # and of fast and hot at the low supply, then the passive crossings
    variable corners {ss_cold_low ss_cold_high ff_hot_low}

    # Rows of the LO buffer's part, from its drive and chain benches
    variable buffer_rows {lo_amplitude lo_phase_error lo_amplitude_imbalance chain_conversion_gain}

    # Rows of the PA driver's part, from its every bench
    variable driver_rows {supply_current input_capacitance output_s22 output_p1db chain_power_gain}
}

# Corners of the study, with the passive crossings of a configuration
proc crossings::corners {config} {
    variable corners
    set handle [open $config]
    set text [read $handle]
    close $handle
    set named {}
    foreach {line name} [regexp -all -inline -line {^name = "([^"]+)"} $text] {
        lappend named $name
    }
    return [concat $corners $named]
}

# Limits of every specification row in some files: name to {min max unit}
proc crossings::limits {paths} {
    set result {}
    foreach path $paths {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set result [dict merge $result [file_limits $path $text]]
    }
    return $result
}

# Entries of one kind of table ([[spec]], [[corner]]) in a file's text, each
# a dict of the keys given, empty where a key is absent
proc crossings::entries {text table keys} {
    set result {}
    foreach block [lrange [split [string map [list "\[\[$table\]\]" \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        set entry {}
        foreach key $keys {
            set value ""
            regexp -line "^$key = \"?(\[^\"\\n\]*)\"?\\s*$" $block -> value
            dict set entry $key $value
        }
        lappend result $entry
    }
    return $result
}

# Limits of the [[spec]] blocks of one file's text, with each row's figure,
# words and whether it is a stretch row
proc crossings::file_limits {path text} {
    set result {}
    foreach entry [entries $text spec {name min max unit figure about stretch}] {
        if {[dict get $entry name] eq ""} {
            error "$path holds a \[\[spec\]\] without a name"
        }
        if {[dict get $entry stretch] eq ""} {
            dict set entry stretch false
        }
        dict set result [dict get $entry name] [dict remove $entry name]
    }
    return $result
}

# Median of a list of numbers
proc crossings::median {numbers} {
    set sorted [lsort -real $numbers]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# Values of a sign-off run's values.csv: {row corner} to value, each from
# the named netlist when one is given
proc crossings::values {path {hint "run make crossings"} {netlist ""}} {
    if {![file isfile $path]} {
        error "values $path are missing: $hint"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values $path are garbled: the first line is not 'row,where,value,unit,netlist'"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        lassign $fields row where value unit source
        if {[llength $fields] != 5 || ![string is double -strict $value]} {
            error "values $path, line $number: '$line' is not a row, a corner, a number, a unit and a netlist"
        }
        if {$netlist ne "" && $source ne $netlist} {
            error "values $path, line $number: '$row' at $where comes from the $source, not the $netlist"
        }
        dict set result [list $row $where] $value
    }
    return $result
}

# Margin of a value against its limits, positive when met, or empty without a limit
proc crossings::margin {value min max} {
    set margins {}
    if {$min ne ""} {
        lappend margins [expr {$value - $min}]
    }
    if {$max ne ""} {
        lappend margins [expr {$max - $value}]
    }
    if {![llength $margins]} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Table of the figures of some rows at some corners with their margins, and
# the lines of its misses
proc crossings::table {values limits corners rows {prefix ""}} {
    set header "| Corner |"
    set rule "|---|"
    foreach row $rows {
        if {![dict exists $limits $row]} {
            error "the specification holds no row $row"
        }
        set limit [dict get $limits $row]
        set bound [expr {[dict get $limit max] ne "" ? "at most [dict get $limit max]" :
                         [dict get $limit min] ne "" ? "at least [dict get $limit min]" : "no limit"}]
        append header " $row ([dict get $limit unit], $bound) |"
        append rule "---|"
    }
    set lines [list $header $rule]
    set misses {}
    foreach corner $corners {
        set cells "| $corner |"
        foreach row $rows {
            if {![dict exists $values [list $row $corner]]} {
                error "the run holds no value of $row at $corner"
            }
            set value [dict get $values [list $row $corner]]
            set margin [margin $value [dict get $limits $row min] [dict get $limits $row max]]
            if {$margin eq ""} {
                append cells " [format %.4g $value] |"
                continue
            }
            append cells " [format %.4g $value] ([format %+.3g $margin]) |"
            if {$margin < 0} {
                lappend misses "- $prefix$row at $corner: [format %.4g $value] [dict get $limits $row unit], [format %.3g [expr {-$margin}]] past its limit"
            }
        }
        lappend lines $cells
    }
    return [list $lines $misses]
}

# Report of every figure of the study with its margin, and optionally the
# LO buffer's and the PA driver's parts, each as a dict of its values,
# limits, corners and run
proc crossings::report {values limits corners run {buffer {}} {driver {}}} {
    variable rows
    variable buffer_rows
    variable driver_rows
    lassign [table $values $limits $corners $rows] table misses
    set lines [list "<!-- Generated by corbleed crossings from a signoff sim run (make crossings). Do not edit. -->" "" \
        "# Corner crossings" "" \
        "This report was written by `corbleed crossings` from $run.\
Each cell gives the figure on the extracted netlist, and for a row with a limit its margin in brackets, positive when the row is met.\
The first three corners are the specification's crossings of slow and cold and of fast and hot at the low supply.\
The others set rppd (res) and MIM (cap) to their bcs and wcs corners, against ss at 1.08 V and ff at 1.32 V at -40 C and 85 C." "" \
        {*}$table]
    if {[llength $buffer]} {
        lassign [table [dict get $buffer values] [dict get $buffer limits] [dict get $buffer corners] $buffer_rows "LO buffer "] \
            buffer_table buffer_misses
        lappend lines "" "## LO buffer" "" \
            "The buffer's part comes from [dict get $buffer run].\
Each corner is ss at -40 C at either supply, or ff at 85 C and 1.08 V, with rppd and MIM both at bcs or both at wcs, which the buffer's 17 corners leave out.\
Every figure is from the extracted buffer driving the extracted mixer." "" \
            {*}$buffer_table
        lappend misses {*}$buffer_misses
    }
    if {[llength $driver]} {
        lassign [table [dict get $driver values] [dict get $driver limits] [dict get $driver corners] $driver_rows "PA driver "] \
            driver_table driver_misses
        lappend lines "" "## PA driver" "" \
            "The driver's part comes from [dict get $driver run].\
Each corner is ss at -40 C at either supply, or ff at 85 C and 1.08 V, with rppd and MIM both at bcs or both at wcs, which the driver's 17 corners leave out.\
Every figure is from the extracted driver, with the extracted mixer as its source in the chain bench." "" \
            {*}$driver_table
        lappend misses {*}$driver_misses
    }
    lappend lines "" "## Misses" ""
    if {[llength $misses]} {
        lappend lines {*}$misses
    } else {
        lappend lines "Every row with a limit is met at every corner of the study."
    }
    return [list "[join $lines \n]\n" [llength $misses]]
}

package provide corbleed::crossings 0.1

# Tests of the corner crossing report

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root corbleed lib crossings.tcl]
set scratch [makeDirectory crossings_scratch]
set limits [crossings::limits [list [file join $root signoff mixer.limits.toml] [file join $root signoff mixer.toml]]]

# Values of every report row at one corner, with some changed
proc corner_values {corner changes} {
    set values {}
    foreach {row value} [dict merge {supply_current 600 conversion_gain 3 if_s11 -13 image_level 2 lo2_level 0.1 if_pin_bias 400} $changes] {
        dict set values [list $row $corner] $value
    }
    return $values
}

# Write a values file of the given lines
proc values_file {name lines} {
    global scratch
    set path [file join $scratch $name.csv]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

test crossings-1.1 {the limits of the locked rows and the project's rows are read} -body {
    list [dict get $limits supply_current max] [dict get $limits conversion_gain min] [dict get $limits if_s11 max] \
        [dict get $limits if_pin_bias min] [dict get $limits if_pin_bias max]
} -result {800 0 -10 {} {}}

test crossings-2.1 {a supply 0.1 uA past its maximum has a negative margin, 0.1 uA under a positive one} -body {
    list [crossings::margin 800.1 "" 800] [crossings::margin 799.9 "" 800]
} -match glob -result {-0.1* 0.1*}

test crossings-2.2 {a gain 0.01 dB under its minimum has a negative margin} -body {
    format %.3f [crossings::margin -0.01 0 ""]
} -result -0.010

test crossings-2.3 {a row without a limit has no margin} -body {
    crossings::margin 400 "" ""
} -result {}

test crossings-3.1 {a corner that misses a row is listed with how far it is past the limit} -body {
    lassign [crossings::report [dict merge [corner_values a {}] [corner_values b {if_s11 -9.5}]] $limits {a b} "a test run"] text misses
    list $misses [regexp {\| b \| 600 \(\+200\) \| 3 \(\+3\) \| -9.5 \(-0.5\) \|} $text] \
        [string match "*- if_s11 at b: -9.5 dB, 0.5 past its limit*" $text]
} -result {1 1 1}

test crossings-3.2 {a report whose corners all meet their rows says so} -body {
    lassign [crossings::report [corner_values a {}] $limits {a} "a test run"] text misses
    list $misses [string match "*Every row with a limit is met at every corner of the study.*" $text]
} -result {0 1}

test crossings-3.3 {a corner without a value is an error, never an empty cell} -body {
    crossings::report [dict remove [corner_values a {}] {conversion_gain a}] $limits {a} "a test run"
} -returnCodes error -result {the run holds no value of conversion_gain at a}

test crossings-4.1 {a missing values file is an error} -body {
    crossings::values [file join $scratch absent.csv]
} -returnCodes error -match glob -result {values * are missing: run make crossings}

test crossings-4.2 {a values file with a word for a number is an error} -body {
    crossings::values [values_file garbled {row,where,value,unit,netlist supply_current,tt,lots,uA,layout}]
} -returnCodes error -match glob -result {values *, line 2: 'supply_current,tt,lots,uA,layout' is not a row, a corner, a number, a unit and a netlist}

test crossings-4.3 {a values file with another header is an error} -body {
    crossings::values [values_file header {row,value supply_current,600}]
} -returnCodes error -match glob -result {values * are garbled*}

test crossings-4.4 {the corners of the study are the specification's crossings and the configuration's} -body {
    set corners [crossings::corners [file join $root signoff crossings.toml]]
    list [llength $corners] [lrange $corners 0 3]
} -result {19 {ss_cold_low ss_cold_high ff_hot_low ss_cold_low_res_bcs_cap_bcs}}

set buffer_limits [crossings::limits [list [file join $root signoff lobuf.limits.toml] [file join $root signoff lobuf.toml]]]

# The LO buffer's part at one corner, with some figures changed
proc buffer_part {corner changes} {
    global buffer_limits
    set values {}
    foreach {row value} [dict merge {lo_amplitude 0.7 lo_phase_error 1 lo_amplitude_imbalance 0.1 chain_conversion_gain 4} $changes] {
        dict set values [list $row $corner] $value
    }
    return [dict create values $values limits $buffer_limits corners [list $corner] run "a buffer test run"]
}

test crossings-5.1 {the buffer's part has its own table, and an amplitude 0.001 V under its limit is a miss of the buffer} -body {
    lassign [crossings::report [corner_values a {}] $limits {a} "a test run" [buffer_part c {lo_amplitude 0.599}]] text misses
    list $misses [string match "*## LO buffer*| c | 0.599 (-0.001) | 1 (+2) | 0.1 (+0.2) | 4 (+4) |*" $text] \
        [string match "*- LO buffer lo_amplitude at c: 0.599 V, 0.001 past its limit*" $text]
} -result {1 1 1}

test crossings-5.2 {a phase error 0.01 degrees under its limit is met, 0.01 over is a miss} -body {
    lassign [crossings::report [corner_values a {}] $limits {a} "a test run" [buffer_part c {lo_phase_error 2.99}]] - under
    lassign [crossings::report [corner_values a {}] $limits {a} "a test run" [buffer_part c {lo_phase_error 3.01}]] - over
    list $under $over
} -result {0 1}

test crossings-5.3 {a buffer corner without a value is an error} -body {
    set part [buffer_part c {}]
    dict set part values [dict remove [dict get $part values] {chain_conversion_gain c}]
    crossings::report [corner_values a {}] $limits {a} "a test run" $part
} -returnCodes error -result {the run holds no value of chain_conversion_gain at c}

set driver_limits [crossings::limits [list [file join $root signoff padriver.limits.toml] [file join $root signoff padriver.toml]]]

# The PA driver's part at one corner, with some figures changed
proc driver_part {corner changes} {
    global driver_limits
    set values {}
    foreach {row value} [dict merge {supply_current 2500 input_capacitance 15 output_s22 -14 output_p1db -8 chain_power_gain 4} $changes] {
        dict set values [list $row $corner] $value
    }
    return [dict create values $values limits $driver_limits corners [list $corner] run "a driver test run"]
}

test crossings-6.1 {the driver's part has its own table, and a chain gain 0.01 dB under its limit is a miss of the driver} -body {
    lassign [crossings::report [corner_values a {}] $limits {a} "a test run" {} [driver_part c {chain_power_gain -0.01}]] text misses
    list $misses [string match "*## PA driver*| c | 2500 (+500) | 15 (+35) | -14 (+4) | -8 (+2) | -0.01 (-0.01) |*" $text] \
        [string match "*- PA driver chain_power_gain at c: -0.01 dB, 0.01 past its limit*" $text]
} -result {1 1 1}

test crossings-6.2 {an input capacitance 0.1 fF under its limit is met, 0.1 fF over is a miss} -body {
    lassign [crossings::report [corner_values a {}] $limits {a} "a test run" {} [driver_part c {input_capacitance 49.9}]] - under
    lassign [crossings::report [corner_values a {}] $limits {a} "a test run" {} [driver_part c {input_capacitance 50.1}]] - over
    list $under $over
} -result {0 1}

test crossings-6.3 {a compression point 0.01 dB under its limit is a miss, 0.01 dB over is met} -body {
    lassign [crossings::report [corner_values a {}] $limits {a} "a test run" {} [driver_part c {output_p1db -10.01}]] - under
    lassign [crossings::report [corner_values a {}] $limits {a} "a test run" {} [driver_part c {output_p1db -9.99}]] - over
    list $under $over
} -result {1 0}

test crossings-6.4 {a driver corner without a value is an error} -body {
    set part [driver_part c {}]
    dict set part values [dict remove [dict get $part values] {output_s22 c}]
    crossings::report [corner_values a {}] $limits {a} "a test run" {} $part
} -returnCodes error -result {the run holds no value of output_s22 at c}

cleanupTests

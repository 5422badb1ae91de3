# Tests of the kit rule measurement

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rules_script [file join $root layout kit_rules.py]
set rules_generator [file join $root tests cases rules_cases.py]
set rules_probe [file join $root tests cases lub_magic.tcl]
set block [file join $root build layout mixer.gds]
set rules_scratch [makeDirectory rules_scratch]

# Skip the block's own layout only when it is not built
testConstraint blockLayout [file exists $block]

source [file join $root tests klayout.tcl]

# Measure the rules on a layout
proc measure {path} {
    global rules_script
    klayout_run $rules_script gds $path
}

# Measure a written case
proc measure_case {name} {
    global rules_scratch
    measure [file join $rules_scratch $name.gds]
}

# Pick the line of one rule
proc rule_line {lines rule} {
    lsearch -inline -glob [lrange $lines 1 end] "$rule: *"
}

# Write the cases and keep the verdict each states
puts "rules: writing the cases"
set rules_cases {}
foreach line [split [exec klayout -b -r $rules_generator -rd out=$rules_scratch] \n] {
    if {[regexp {^case (\S+) (\S+) (met|violated)$} $line -> name rule verdict]} {
        lappend rules_cases $name $rule $verdict
    }
}

test rules-1.1 {the generator writes every case with its verdict} -body {
    set missing [lmap {name rule verdict} $rules_cases {
        if {[file exists [file join $rules_scratch $name.gds]]} continue
        set name
    }]
    list [expr {[llength $rules_cases] / 3}] $missing
} -result {35 {}}

# Give each case the verdict it states: a violated rule says so and exits 1
set index 0
foreach {name rule verdict} $rules_cases {
    incr index
    test rules-2.$index "case $name gives $rule $verdict" -body {
        set lines [measure_case $name]
        set line [rule_line $lines $rule]
        list [lindex $lines 0] [expr {[string match {*, violated} $line] ? "violated" : "met"}]
    } -result [list [expr {$verdict eq "violated"}] $verdict]
}

test rules-3.1 {an N+ area 19.9 um from its tie meets LU.b with 0.1 um to spare} -body {
    rule_line [measure_case lub_19.9] LU.b
} -result {LU.b: worst N+ point (19.900, -0.250) lies 19.900 um from the substrate tie at (0.000, -0.250), limit 20.000 um, margin 0.100 um, 1 place within 0.01 um of it}

test rules-3.2 {an N+ area 20.1 um from its tie violates LU.b} -body {
    rule_line [measure_case lub_20.1] LU.b
} -result {LU.b: worst N+ point (20.100, -0.250) lies 20.100 um from the substrate tie at (0.000, -0.250), limit 20.000 um, margin -0.100 um, 1 place within 0.01 um of it, violated}

test rules-3.3 {an N+ area inside an n-well is left out of LU.b} -body {
    rule_line [measure_case lub_nwell] LU.b
} -match glob -result {LU.b: worst N+ point (5.000, -0.250) lies 5.000 um *}

test rules-3.4 {a space 0.01 um under M1.e beside a wide line is violated with its place} -body {
    rule_line [measure_case M1e_space_under] M1.e
} -result {M1.e: worst space 0.210 um on Metal1 at (0.60, -1.00) to (0.81, 3.00) beside a line wider than 0.30 um over 2.000 um, limit 0.220 um, margin -0.010 um, violated}

test rules-3.5 {a layer the layout does not draw is named, not measured} -body {
    rule_line [measure_case M1e_space_under] TM2.bR
} -result {TM2.bR: no TopMetal2 in the layout, nothing to measure}

test rules-4.1 {the farther N+ area is the worst in both orders} -body {
    list [rule_line [measure_case lub_far_first] LU.b] [rule_line [measure_case lub_near_first] LU.b]
} -match glob -result {{LU.b: worst N+ point (12.000, 2.000) lies 12.000 um *} {LU.b: worst N+ point (12.000, 2.000) lies 12.000 um *}}

test rules-4.2 {the closer space is the worst in both orders} -body {
    list [rule_line [measure_case M2e_order_close_first] M2.e] [rule_line [measure_case M2e_order_close_last] M2.e]
} -match glob -result {{M2.e: worst space 0.230 um on Metal2 at (1.00, -1.00) to (1.23, 4.00) *} {M2.e: worst space 0.230 um on Metal2 at (1.00, 19.00) to (1.23, 24.00) *}}

test rules-5.1 {a layout without pSD cannot be measured} -body {
    measure_case no_psd
} -match glob -result {1 {kit_rules: error: */no_psd.gds holds no shape on pSD, so the rules cannot be measured}}

test rules-5.2 {a truncated GDS file cannot be read} -body {
    measure_case truncated
} -match glob -result {1 {kit_rules: error: cannot read */truncated.gds as GDS: *}}

test rules-5.3 {a missing layout is an error} -body {
    measure [file join $rules_scratch missing.gds]
} -match glob -result {1 {kit_rules: error: cannot read */missing.gds: No such file or directory}}

test rules-5.4 {a file that is not GDS is an error} -body {
    set path [file join $rules_scratch text.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    measure $path
} -match glob -result {1 {kit_rules: error: */text.gds is not a GDS file}}

test rules-6.1 {the block meets every rule} -constraints blockLayout -body {
    set rules_block [measure $block]
    list [lindex $rules_block 0] [lindex $rules_block end]
} -result {0 {kit rules: 12 of 12 met}}

# Measure the worst LU.b point of the block again in Magic
#
# Magic reads the layout from its own cells and finds the nearest substrate
# tie straight up, down, left and right of the point, which is where the
# block's strips lie.
test rules-6.2 {Magic puts the block's worst N+ point as far from a tie as the script, within 0.05 um} -constraints blockLayout -body {
    set line [rule_line [measure $block] LU.b]
    regexp {worst N\+ point \(([-0-9.]+), ([-0-9.]+)\) lies ([0-9.]+) um} $line -> x y distance
    set probe [exec env PROBE_X=$x PROBE_Y=$y LAYOUT_DIR=[file dirname $block] magic -dnull -noconsole \
        -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $rules_probe < /dev/null 2>@1]
    regexp {tie distance ([0-9.]+) um} $probe -> magic_distance
    puts "rules: script $distance um, Magic $magic_distance um"
    expr {abs($magic_distance - $distance) <= 0.05}
} -result 1

cleanupTests

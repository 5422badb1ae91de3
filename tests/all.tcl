# Unit tests of corbleed

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set build [file join [file dirname $here] build tests]
file mkdir $build
set output [file join [file dirname $build] unit-tests.out]
file delete $output
configure -testdir $here -tmpdir $build -singleproc 1 -verbose bpe -outfile $output {*}$argv

# Keep the failure count of the run
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
}
runAllTests

# Print what the tests wrote
set handle [open $output]
set text [read $handle]
close $handle
puts -nonewline $text

# Read the listed misses: a test name and its reason on each line
set listed [dict create]
set handle [open [file join $here misses.txt]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*([A-Za-z0-9_.-]+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
        dict set listed $name $reason
    }
}
close $handle

# Fail the run on a failed test that is not a listed miss
set unlisted {}
foreach {line name} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $text] {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name, [dict get $listed $name]"
    } else {
        lappend unlisted $name
    }
}
foreach name [dict keys $listed] {
    if {[regexp -line "^\\+{4} $name PASSED" $text]} {
        puts "listed miss $name passed in this run"
    }
}
if {[llength $unlisted]} {
    puts "tests: [llength $unlisted] failed outside the list of misses: [join $unlisted {, }]"
} elseif {$failed} {
    puts "tests: every failure is a listed miss"
}
exit [expr {[llength $unlisted] > 0}]

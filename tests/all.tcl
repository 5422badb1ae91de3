# Unit tests of corbleed

package require tcltest 2
namespace import tcltest::*

# Keep the run's own names in a namespace, because the test files run in
# this interpreter and set globals of their own
# Give a run of one test file (-file NAME.test) its own folder and output,
# so that several runs can go side by side
namespace eval ::unitrun {
    variable here [file dirname [file normalize [info script]]]
    variable label all
    set index [lsearch -exact $argv -file]
    if {$index >= 0 && [regexp {^([A-Za-z0-9_]+)\.test$} [lindex $argv $index+1] -> single]} {
        set label $single
    }
    variable build [file join [file dirname $here] build tests $label]
    variable output [file join [file dirname $here] build unit-tests $label.out]
    variable failed 0
    variable passed 0
}
file mkdir $::unitrun::build [file dirname $::unitrun::output]
file delete $::unitrun::output
configure -testdir $::unitrun::here -tmpdir $::unitrun::build -singleproc 1 -verbose bpe \
    -outfile $::unitrun::output {*}$argv

# Keep the counts of the run
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::unitrun::failed $numTests(Failed)
    set ::unitrun::passed $numTests(Passed)
}
runAllTests

namespace eval ::unitrun {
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
    # Fail the run on a test file that stopped with an error
    set broken [regexp -all -inline -line {^Test file error: .*$} $text]
    foreach line $broken {
        lappend unlisted "a test file ([string range $line 17 end])"
    }
    if {[llength $unlisted]} {
        puts "tests: [llength $unlisted] failed outside the list of misses: [join $unlisted {, }]"
    } elseif {$failed} {
        puts "tests: every failure is a listed miss"
    }
    puts "tests: $label, $passed passed, $failed failed, [llength $unlisted] failed outside the list of misses"
    exit [expr {[llength $unlisted] > 0}]
}

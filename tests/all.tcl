# Unit tests of corbleed

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join [file dirname $here] build tests]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1 {*}$argv

# Fail the run when any test fails
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
}
runAllTests
exit [expr {$::failed > 0}]

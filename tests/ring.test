# Tests of the guard ring check

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout guard_ring.py]
set generator [file join $root tests cases ring_cases.py]
set block [file join $root build layout mixer.gds]
set scratch [makeDirectory ring_scratch]

# Skip the block's own layout only when it is not built
testConstraint blockLayout [file exists $block]

source [file join $root tests klayout.tcl]

# Run the check on a layout
proc check {path {netlist ""}} {
    global script
    set extra [expr {$netlist eq "" ? {} : [list netlist $netlist]}]
    klayout_run $script gds $path {*}$extra
}

# Run the check on a written case
proc case {name} {
    global scratch
    check [file join $scratch $name.gds]
}

test ring-1.1 {the generator writes every case} -body {
    exec klayout -b -r $generator -rd out=$scratch
    lmap name {good gap outside label uncovered uncontacted empty} {
        file exists [file join $scratch $name.gds]
    }
} -result {1 1 1 1 1 1 1}

test ring-1.2 {a closed, contacted ring with VSS on its metal1 around two devices passes} -body {
    case good
} -result {0 {ring (0.00, 0.00) to (20.00, 20.00) encloses 2 devices, is contacted and covered by metal1, and carries VSS at (0.60, 10.00)} {guard_ring = 1}}

test ring-1.3 {the block's own layout passes} -constraints blockLayout -body {
    check $block
} -match glob -result {0 {ring * encloses * devices, is contacted and covered by metal1, and carries VSS at *} {guard_ring = 1}}

test ring-2.1 {a ring with a gap is no closed ring} -body {
    case gap
} -result {0 {the substrate tap forms no closed ring, 1 open piece within (0.00, 0.00) to (20.00, 20.00)} {guard_ring = 0}}

test ring-2.2 {a ring that leaves a device outside fails on that device} -body {
    case outside
} -result {0 {ring (0.00, 0.00) to (20.00, 20.00) leaves 1 of 2 devices outside, the first a cmim plate at (24.00, 5.00) to (29.00, 10.00)} {guard_ring = 0}}

test ring-2.3 {a ring whose metal1 does not carry the VSS label fails} -body {
    case label
} -result {0 {ring (0.00, 0.00) to (20.00, 20.00) carries no VSS label on its metal1 (VSS labels on metal1: (3.50, 15.50))} {guard_ring = 0}}

test ring-2.4 {a ring with tap outside its metal1 fails where the metal1 ends} -body {
    case uncovered
} -result {0 {ring (0.00, 0.00) to (20.00, 20.00) lacks metal1 over (12.00, 18.80) to (18.80, 20.00)} {guard_ring = 0}}

test ring-2.5 {a ring with a side without contacts fails on that side} -body {
    case uncontacted
} -match glob -result {0 {ring (0.00, 0.00) to (20.00, 20.00) has no contact within 1.0 um of (18.80, *) to (20.00, *)} {guard_ring = 0}}

test ring-3.1 {a missing layout is an error} -body {
    check [file join $scratch missing.gds]
} -match glob -result {1 {guard_ring: error: cannot read */missing.gds: No such file or directory}}

test ring-3.2 {a file that is not GDS is an error} -body {
    set path [file join $scratch text.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    check $path
} -match glob -result {1 {guard_ring: error: */text.gds is not a GDS file}}

test ring-3.3 {a GDS file cut short is an error} -body {
    set handle [open [file join $scratch good.gds] rb]
    set head [read $handle 100]
    close $handle
    set path [file join $scratch cut.gds]
    set handle [open $path wb]
    puts -nonewline $handle $head
    close $handle
    check $path
} -match glob -result {1 {guard_ring: error: cannot read */cut.gds as GDS: *}}

test ring-3.4 {a GDS file without a top cell is an error} -body {
    case empty
} -match glob -result {1 {guard_ring: error: */empty.gds has no top cell}}

# Write a netlist of the good case's cell with a number of devices
proc netlist_with {count} {
    global scratch
    set lines [list "* netlist of the good ring case" ".subckt ring_good VSS"]
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "X$i a$i b$i cap_cmim l=5u w=5u"
    }
    lappend lines ".ends"
    set path [file join $scratch devices$count.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

test ring-4.1 {the devices inside agree with the extracted netlist's count, one more or less fails} -body {
    lmap count {2 1 3} {lindex [check [file join $scratch good.gds] [netlist_with $count]] end}
} -result {{guard_ring = 1} {guard_ring = 0} {guard_ring = 0}}

test ring-4.2 {a missing netlist cannot be read} -body {
    lrange [check [file join $scratch good.gds] [file join $scratch no_such.spice]] 0 1
} -match glob -result {1 {guard_ring: error: cannot read *no_such.spice: No such file or directory}}

cleanupTests

# Tests that the transient benches read settled records

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root corbleed lib kit.tcl]
set netlist [file join $root build netlist mixer.spice]
set buffer [file join $root build netlist lobuf.spice]
set driver [file join $root build netlist padriver.spice]
set scratch [makeDirectory settled_scratch]

# Mismatch sample of the runs, so that the LO and 2LO lines stand clear of
# the numerical floor of the symmetric schematic
set seed 3

# Figures of a bench of a block on the schematic at tt, its text edited
# by a map; the LO buffer's and the PA driver's benches take the mixer's
# netlist too
proc figures {bench name edits {block mixer}} {
    global root netlist buffer driver scratch seed
    set netlists [dict get [list mixer [list $netlist] lobuf [list $buffer $netlist] padriver [list $driver $netlist]] $block]
    foreach path $netlists {
        if {![file isfile $path]} {
            error "schematic netlist $path is missing: run make netlist"
        }
    }
    set handle [open [file join $root benches $block $bench.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set text [join [lrange $lines 1 end] \n]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "$bench.sp holds no line '$from' to move its read window"
        }
    }
    set deck [join [list [lindex $lines 0] [kit::header tt $seed] {*}[lmap path $netlists {string cat ".include " $path}] \
                        [string map $edits $text]] \n]
    puts "settled: running $bench as $name"
    return [kit::printed [kit::run [file join $scratch $name] $bench $deck]]
}

# Change of each figure when the read window moves, in dB or in per cent
proc moves {normal later dbs percents} {
    set result {}
    foreach name $dbs {
        lappend result $name [format %.4f [expr {abs([dict get $later $name] - [dict get $normal $name])}]]
    }
    foreach name $percents {
        lappend result $name [format %.3f [expr {100 * abs([dict get $later $name] / [dict get $normal $name] - 1)}]]
    }
    return $result
}

# Whether every change is within 0.05 dB or 2 %
proc settled {changes dbs} {
    dict for {name change} $changes {
        if {$change > ($name in $dbs ? 0.05 : 2.0)} {
            return 0
        }
    }
    return 1
}

test settled-1.1 {the gain bench reads the same figures one IF period later} -body {
    set normal [figures gain gain_normal {}]
    set later [figures gain gain_later {{let settle = 2} {let settle = 3}}]
    set changes [moves $normal $later {cg_db image_dbc} {lo2_mvpk rf_mvpk if_mvpk}]
    list [settled $changes {cg_db image_dbc}] $changes
} -match glob -result {1 *}

test settled-1.2 {the LO feedthrough bench reads the same line one IF period later} -body {
    # One IF period is six LO periods
    set normal [figures loft loft_normal {}]
    set later [figures loft loft_later {{let stop = 5*period} {let stop = 11*period}}]
    set changes [moves $normal $later {} {lo_mvpk}]
    list [settled $changes {}] $changes
} -match glob -result {1 *}

test settled-1.3 {the buffer's drive bench reads the same figures one LO period later} -body {
    # The amplitude is compared in dB, and the phase error within 0.05 degrees
    set normal [figures drive drive_normal {} lobuf]
    set later [figures drive drive_later {{let stop = 18*period} {let stop = 19*period}} lobuf]
    foreach run {normal later} {
        dict set $run lo_vpk_db [expr {20 * log10([dict get [set $run] lo_vpk])}]
    }
    set changes [moves $normal $later {lo_vpk_db imbalance_db} {}]
    set turn [expr {abs([dict get $later phase_error_deg] - [dict get $normal phase_error_deg])}]
    list [settled $changes {lo_vpk_db imbalance_db}] [expr {$turn <= 0.05}] $changes [format %.4f $turn]
} -match glob -result {1 1 *}

test settled-1.4 {the chain bench with the buffer reads the same figures one IF period later} -body {
    set normal [figures chain chain_normal {} lobuf]
    set later [figures chain chain_later {{let settle = 2} {let settle = 3}} lobuf]
    set changes [moves $normal $later {cg_db image_dbc} {rf_mvpk if_mvpk}]
    list [settled $changes {cg_db image_dbc}] $changes
} -match glob -result {1 *}

test settled-1.5 {the LO feedthrough bench with the buffer reads the same line one IF period later} -body {
    set normal [figures loft bloft_normal {} lobuf]
    set later [figures loft bloft_later {{let stop = 20*period} {let stop = 26*period}} lobuf]
    set changes [moves $normal $later {} {lo_mvpk}]
    list [settled $changes {}] $changes
} -match glob -result {1 *}

test settled-1.6 {the chain bench with the PA driver reads the same figures one IF period later} -body {
    set normal [figures chain pchain_normal {} padriver]
    set later [figures chain pchain_later {{let settle = 2} {let settle = 3}} padriver]
    set changes [moves $normal $later {gain_db image_dbc lo2_dbc} {out_mvpk}]
    list [settled $changes {gain_db image_dbc lo2_dbc}] $changes
} -match glob -result {1 *}

test settled-1.7 {the PA driver's p1db reads its point low by at most 0.7 dB against a settle of 100 periods} -body {
    # The pair's drains shift their mean under a large tone, and the
    # coupling capacitor passes the shift to the balun's gate G6, which
    # returns to its bias through the 20 kohm feed over about 20 ns. Until
    # then XM6 carries less current, so the short settle reads the
    # compression low, never high. It read 0.40 dB low without mismatch
    # and 0.50 dB low with this seed.
    set normal [figures p1db p1db_normal {} padriver]
    set later [figures p1db p1db_settled {{.param count=10 settle=6} {.param count=10 settle=100}} padriver]
    set low [expr {[dict get $later op1db_dbm] - [dict get $normal op1db_dbm]}]
    puts "p1db: [dict get $normal op1db_dbm] dBm at a settle of 6 periods, [dict get $later op1db_dbm] dBm at 100"
    list [expr {$low >= 0.0 && $low <= 0.7}] [format %.3f $low]
} -match glob -result {1 *}

test settled-2.1 {a bench without the line that sets its window is an error} -body {
    figures gain gain_missing {{let settle = 9} {let settle = 10}}
} -returnCodes error -result {gain.sp holds no line 'let settle = 9' to move its read window}

test settled-2.2 {a change of 0.051 dB or of 2.01 % is not settled, and 0.049 dB and 1.99 % are} -body {
    list [settled {cg_db 0.051} {cg_db}] [settled {lo_mvpk 2.01} {}] [settled {cg_db 0.049 lo_mvpk 1.99} {cg_db}]
} -result {0 0 1}

cleanupTests

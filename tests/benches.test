# Tests of the benches' own measurements

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [makeDirectory benches_scratch]

# Run ngspice with one thread
set handle [open [file join $scratch .spiceinit] w]
puts $handle "set num_threads=1"
close $handle

# Run a bench on a synthetic mixer and return what it printed under name
proc reading {bench cell name {parameters {}}} {
    global root cases scratch
    set handle [open [file join $root benches $bench.sp]]
    set lines [split [read $handle] \n]
    close $handle

    # Put the synthetic cell after the title line
    set deck [file join $scratch $bench.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".include [file join $cases $cell]"
    foreach {key value} $parameters {
        puts $handle ".param $key=$value"
    }
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    set log [exec env SPICE_USERINIT_DIR=$scratch ngspice -b $deck 2>@1]
    if {[regexp -line {^\s*(Error|error:).*} $log error]} {
        error "ngspice failed: $error"
    }
    if {![regexp -line "^$name = (\\S+)" $log -> value]} {
        error "no line '$name = number' in the log"
    }
    return $value
}

# Agree within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Agree within an absolute tolerance
proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test benches-1.1 {loft reads a 2.5 mV line at zero phase} -body {
    set value [reading loft synthetic_loft.spice lo_mvpk {phase 0}]
    list [near $value 2.5 0.002] $value
} -match glob -result {1 *}

test benches-1.2 {loft reads the same line at 60 degrees} -body {
    set value [reading loft synthetic_loft.spice lo_mvpk {phase 1.0471975512}]
    list [near $value 2.5 0.002] $value
} -match glob -result {1 *}

test benches-2.1 {s11 of a matched 200 ohm input is the coupling capacitors' alone} -body {
    # Hand value: Z = 200 - j 2/(2 pi 350 MHz 100 pF), so |S11| = 9.095/400.10, -32.87 dB
    set value [reading s11 synthetic_s11.spice s11_db {rin 200}]
    list [near $value -32.87 0.002] $value
} -match glob -result {1 *}

test benches-2.2 {s11 of a 100 ohm input} -body {
    # Hand value: Z = 100 - j 9.095, so |S11| = |-100 - j 9.095| / |300 - j 9.095|, -9.508 dB
    set value [reading s11 synthetic_s11.spice s11_db {rin 100}]
    list [near $value -9.508 0.002] $value
} -match glob -result {1 *}

test benches-3.1 {dc counts the supply and the reference} -body {
    set value [reading dc synthetic_dc.spice idd_ua]
    list [near $value 610.0 0.001] $value
} -match glob -result {1 *}

test benches-4.1 {a deck that prints no figure is an error} -body {
    reading dc synthetic_dc.spice no_such_figure
} -returnCodes error -result {no line 'no_such_figure = number' in the log}

test benches-5.1 {gain reads 30 mV of RF over the IF at the pins at zero phase} -body {
    # Hand value: 40 mV across 400 - j 9.095 ohm leaves 19.995 mV on the 200 ohm pins,
    # so 20 log10(30/19.995) = 3.524 dB
    set value [reading gain synthetic_gain.spice cg_db {phase 0}]
    list [within $value 3.524 0.01] $value
} -match glob -result {1 *}

test benches-5.2 {gain reads the same conversion gain at 60 degrees} -body {
    # Hand value: 3.524 dB, as at zero phase
    set value [reading gain synthetic_gain.spice cg_db {phase 1.0471975512}]
    list [within $value 3.524 0.01] $value
} -match glob -result {1 *}

test benches-5.3 {gain reads a 4 mV 2LO line at zero phase} -body {
    # Hand value: 2 mV peak on each side in opposite phase, 4 mV peak differential
    set value [reading gain synthetic_gain.spice lo2_mvpk {phase 0}]
    list [near $value 4.0 0.005] $value
} -match glob -result {1 *}

test benches-5.4 {gain reads the same 2LO line at 60 degrees} -body {
    # Hand value: 4 mV peak differential, as at zero phase
    set value [reading gain synthetic_gain.spice lo2_mvpk {phase 1.0471975512}]
    list [near $value 4.0 0.005] $value
} -match glob -result {1 *}

test benches-5.5 {gain reads a 6 mV image against 30 mV of RF at zero phase} -body {
    # Hand value: 20 log10(6/30) = -13.979 dBc
    set value [reading gain synthetic_gain.spice image_dbc {phase 0}]
    list [within $value -13.979 0.01] $value
} -match glob -result {1 *}

test benches-5.6 {gain reads the same image at 60 degrees} -body {
    # Hand value: -13.979 dBc, as at zero phase
    set value [reading gain synthetic_gain.spice image_dbc {phase 1.0471975512}]
    list [within $value -13.979 0.01] $value
} -match glob -result {1 *}

test benches-5.7 {gain of an ideal switching mixer follows the hand calculation} -body {
    # Hand value: 2 pi 2.45 GHz 1 kohm 50 fF = 0.7697 and sqrt(1 + 0.7697^2) = 1.2619,
    # so (2/pi) 4 mS 1 kohm / 1.2619 = 2.5465/1.2619 = 2.0180, 6.098 dB
    set value [reading gain ideal_switch_mixer.spice cg_db]
    list [within $value 6.098 0.05] $value
} -match glob -result {1 *}

cleanupTests

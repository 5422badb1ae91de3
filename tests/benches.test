# Tests of the benches' own measurements

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [makeDirectory benches_scratch]
source [file join $root corbleed lib kit.tcl]

# Run ngspice with one thread
set handle [open [file join $scratch .spiceinit] w]
puts $handle "set num_threads=1"
close $handle

# Write a bench with header lines after its title and parameters before its
# control block, where they override the deck's own values
proc deck {bench header {parameters {}}} {
    global root
    set handle [open [file join $root benches $bench.sp]]
    set lines [split [read $handle] \n]
    close $handle

    set overrides {}
    foreach {key value} $parameters {
        lappend overrides ".param $key=$value"
    }
    set body [lrange $lines 1 end]
    set at [lsearch -exact $body .control]
    return [join [list [lindex $lines 0] {*}$header {*}[linsert $body $at {*}$overrides]] \n]
}

# Run a bench on a synthetic mixer and return its log
proc bench_log {bench cell {parameters {}}} {
    global cases scratch
    set path [file join $scratch $bench.sp]
    set handle [open $path w]
    puts $handle [deck $bench [list ".include [file join $cases $cell]"] $parameters]
    close $handle

    set log [exec env SPICE_USERINIT_DIR=$scratch ngspice -b $path 2>@1]
    if {[regexp -line {^\s*(Error|error:).*} $log error]} {
        error "ngspice failed: $error"
    }
    return $log
}

# Value that a log printed under name
proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)" $log -> value]} {
        error "no line '$name = number' in the log"
    }
    return $value
}

# Run a bench on a synthetic mixer and return what it printed under name
proc reading {bench cell name {parameters {}}} {
    figure [bench_log $bench $cell $parameters] $name
}

# Run a bench on the schematic at tt with the kit's models and return what it
# printed under name
proc schematic_reading {bench name {parameters {}}} {
    global root scratch
    puts "running $bench on the schematic at tt $parameters"
    set header [list [kit::header tt] ".include [file join $root build netlist mixer.spice]"]
    set log [kit::run [file join $scratch schematic] $bench [deck $bench $header $parameters]]
    figure $log $name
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

test benches-6.1 {ip3 reads the intercept of a cubic transconductor within 0.5 dB} -body {
    # Hand value: 4 mS x - 64/3 mS/V^2 x^3 has an input intercept of
    # sqrt(4/3 * 4/(64/3)) = 0.5 V. The LO over its peak converts each tone at
    # 1/2 into 1 kohm beside 50 fF, whose |Z| is 0.8051, 0.7967, 0.7882 and
    # 0.7798 kohm at 2345, 2415, 2485 and 2555 MHz. Each side then reads
    # 0.5 * 4 mS * 0.5 V * |Z(tone)|^1.5 / |Z(product)|^0.5, which is
    # 1000 mV * 0.7967^1.5/0.8051^0.5 = 792.5 mV below and
    # 1000 mV * 0.7882^1.5/0.7798^0.5 = 792.5 mV above.
    set value [reading ip3 cubic_mixer.spice oip3_mvpk]
    list [within [expr {20*log10($value/792.5)}] 0 0.5] $value
} -match glob -result {1 *}

test benches-6.2 {products of a cubic rise at 3 dB per dB and pass} -body {
    set log [bench_log ip3 cubic_mixer.spice {order 3}]
    list [within [figure $log slope_lower] 3.0 0.01] [within [figure $log slope_upper] 3.0 0.01] \
        [regexp -line {^oip3_mvpk = } $log]
} -result {1 1 1}

test benches-6.3 {products that rise at 2.6 dB per dB print no intercept} -body {
    set log [bench_log ip3 cubic_mixer.spice {order 2.6}]
    list [within [figure $log slope_lower] 2.6 0.01] [within [figure $log slope_upper] 2.6 0.01] \
        [regexp -line {^oip3_mvpk = } $log] [regexp {no oip3_mvpk: the products do not rise} $log]
} -result {1 1 0 1}

test benches-6.4 {products that rise at 3.4 dB per dB print no intercept} -body {
    set log [bench_log ip3 cubic_mixer.spice {order 3.4}]
    list [within [figure $log slope_lower] 3.4 0.01] [within [figure $log slope_upper] 3.4 0.01] \
        [regexp -line {^oip3_mvpk = } $log] [regexp {no oip3_mvpk: the products do not rise} $log]
} -result {1 1 0 1}

test benches-6.5 {intercepts 1.17 dB apart print no intercept} -body {
    # An input intercept of 0.2 V, from a3 = -(4/3) 4 mS/(0.2 V)^2. The products
    # still rise at exactly 3 dB per dB, but the wanted tones compress by
    # 1 - 3 (v/0.2 V)^2, which is 0.08 dB at the 11.24 mV of the lower level and
    # 0.87 dB at the 35.56 mV of the upper. The intercepts carry that to the
    # power 1.5 and differ by 1.30 - 0.12 = 1.17 dB.
    set log [bench_log ip3 cubic_mixer.spice {a3 -0.13333333}]
    list [within [figure $log slope_lower] 3.0 0.01] [within [figure $log spread_db] 1.17 0.02] \
        [regexp -line {^oip3_mvpk = } $log] [regexp {no oip3_mvpk: the intercepts at the two levels differ} $log]
} -result {1 1 0 1}

test benches-6.6 {ip3 on the schematic reads the same intercept one IF period later} -body {
    # Move the record by one IF period of 2.857 ns, 384 steps. The record stays
    # one whole base period long, so it stays coherent.
    set settled [schematic_reading ip3 oip3_mvpk]
    set later [schematic_reading ip3 oip3_mvpk {settle 174.285714n}]
    list [near $later $settled 0.02] $settled $later
} -match glob -result {1 * *}

cleanupTests

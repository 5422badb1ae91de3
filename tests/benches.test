# Tests of the benches' own measurements

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root corbleed lib kit.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory benches_scratch]

# Take the benches of the mixer
set bench_folder mixer
source [file join $root tests decks.tcl]

# Run a bench on the schematic at tt with the kit's models and return the
# figures it printed, once for each name
proc schematic {name bench {parameters {}} {control {}}} {
    global root scratch figures
    if {![info exists figures($name)]} {
        puts "Running $bench on the schematic at tt as $name"
        set head [list [kit::header tt] ".include [file join $root build netlist mixer.spice]"]
        set log [kit::run [file join $scratch $name] $name [deck $bench $head $parameters $control]]
        set figures($name) [kit::printed $log]
    }
    return $figures($name)
}

# Run a bench on the schematic at tt and return what it printed under name
proc schematic_reading {bench name {parameters {}}} {
    figure_of [schematic [join [list $bench {*}$parameters] _] $bench $parameters] $name
}

# Value of a name among the figures of a run
proc figure_of {figures name} {
    if {![dict exists $figures $name]} {
        error "no line '$name = number' in the log"
    }
    return [dict get $figures $name]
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

# Find the fundamental of tanh(x sin u) by a midpoint sum over one period
proc tanh_fundamental {x} {
    set count 2000
    set sum 0.0
    for {set i 0} {$i < $count} {incr i} {
        set u [expr {2*acos(-1)*($i + 0.5)/$count}]
        set sum [expr {$sum + tanh($x*sin($u))*sin($u)}]
    }
    return [expr {2*$sum/$count}]
}

# Solve the output 1 dB compression of the tanh mixer, as {mV dBm}
# The gain is referred to the -30 dBm level, as the bench refers it, and the
# point is solved on the continuous curve, not between the bench's levels.
proc tanh_p1db {imax vk rl} {
    set pi [expr {acos(-1)}]

    # Find the IF at the pins at -30 dBm
    set reactance [expr {2/(2*$pi*350e6*100e-12)}]
    set pins [expr {0.040*200/hypot(400, $reactance)}]

    # Find the gain ratio 1 dB below the first level
    set first [expr {$pins/$vk}]
    set target [expr {[tanh_fundamental $first]/$first*pow(10, -1/20.0)}]

    # Bisect for the drive where the ratio is met
    set low $first
    set high 5.0
    for {set i 0} {$i < 50} {incr i} {
        set x [expr {($low + $high)/2}]
        if {[tanh_fundamental $x]/$x > $target} {
            set low $x
        } else {
            set high $x
        }
    }

    # Take the upper sideband through the loads
    set load [expr {$rl/hypot(1, 2*$pi*2.45e9*$rl*50e-15)}]
    set output [expr {1000*(2/$pi)*$imax*[tanh_fundamental $x]*$load}]
    set input [expr {-30 + 20*log10($x*$vk/$pins)}]
    return [list $output $input]
}

test benches-6.1 {p1db fails a sweep whose gain falls 0.99 dB at the last level} -body {
    # Hand value: no op1db_mvpk, and the log gives the drop of -0.99 dB
    set log [logged p1db stepped_gain_mixer.spice {drop3 0.1 drop4 0.2 drop5 0.3 drop6 0.45 drop7 0.6 drop8 0.8 drop9 0.99}]
    set said [regexp {no 1 dB compression: the gain at the last level is (\S+) dB} $log -> drop]
    puts "p1db without compression: [expr {$said ? "said $drop dB" : "said nothing"}]"
    list [regexp -line {^op1db_mvpk =} $log] $said [expr {$said && [within $drop -0.99 0.001]}]
} -cleanup {
    unset -nocomplain log said drop
} -result {0 1 1}

# Run p1db on the stepped gain mixer and return its figures, with the RF
# line at the first level in dBmV as rf_first_db
proc stepped {parameters} {
    set control {"let rf_first_db = rf_db[0]" "print rf_first_db"}
    kit::printed [logged p1db stepped_gain_mixer.spice $parameters $control]
}

# Hold ip1db, and op1db over the RF at the first level, to 0.01 dB
# The drops read within about 0.0005 dB, and a bend of 0.21 dB over 3 dB
# magnifies that 14 times in ip1db. The RF line drifts by up to 0.004 dB
# from level to level as the offsets on the coupling capacitors decay, and
# linearize reads it about 0.3 % low at 256 samples per IF period. op1db is
# therefore compared with the bench's own first RF reading, and only 0.5 %
# is asked of it alone. Interpolating op1db in mV would move it by 0.018 dB.
test benches-6.2 {p1db interpolates a 1.01 dB drop at the last level} -body {
    # Hand value: -3 dBm at 0.8 dB and 0 dBm at 1.01 dB give a fraction of 0.2/0.21 = 0.95238,
    # so ip1db = -3 + 3*0.95238 = -0.1429 dBm. With 19.995 mV (26.018 dBmV) at the pins at -30 dBm
    # and a gain of 6.021 dB, RF is 32.039 dBmV at the first level and 58.239 and 61.029 dBmV at
    # the two, so op1db = 60.896 dBmV, 1108.7 mV, 28.857 dB over the first.
    set values [stepped {drop3 0.1 drop4 0.2 drop5 0.3 drop6 0.45 drop7 0.6 drop8 0.8 drop9 1.01}]
    dict with values {
        set above [expr {20*log10($op1db_mvpk) - $rf_first_db}]
        puts "p1db at the last level: $op1db_mvpk mV, $ip1db_dbm dBm, [format %.4f $above] dB over the first"
        list [within $ip1db_dbm -0.1429 0.01] [near $op1db_mvpk 1108.7 0.005] [within $above 28.857 0.01]
    }
} -cleanup {
    unset -nocomplain values above op1db_mvpk ip1db_dbm rf_first_db
} -result {1 1 1}

test benches-6.3 {p1db interpolates a steep bend near its lower level} -body {
    # Hand value: -9 dBm at 0.9 dB and -7.5 dBm at 2.5 dB give a fraction of 0.1/1.6 = 0.0625,
    # so ip1db = -8.9063 dBm. RF is 52.139 and 52.039 dBmV, so op1db = 52.133 dBmV, 404.24 mV,
    # 20.094 dB over the first.
    set values [stepped {drop3 0.1 drop4 0.3 drop5 0.9 drop6 2.5 drop7 3 drop8 4 drop9 5}]
    dict with values {
        set above [expr {20*log10($op1db_mvpk) - $rf_first_db}]
        puts "p1db at a steep bend: $op1db_mvpk mV, $ip1db_dbm dBm, [format %.4f $above] dB over the first"
        list [within $ip1db_dbm -8.9063 0.01] [near $op1db_mvpk 404.24 0.005] [within $above 20.094 0.01]
    }
} -cleanup {
    unset -nocomplain values above op1db_mvpk ip1db_dbm rf_first_db
} -result {1 1 1}

test benches-6.4 {p1db interpolates a shallow bend near its upper level} -body {
    # Hand value: -6 dBm at 0.3 dB and -3 dBm at 1.05 dB give a fraction of 0.7/0.75 = 0.93333,
    # so ip1db = -3.2 dBm. RF is 55.739 and 57.989 dBmV, so op1db = 57.839 dBmV, 779.74 mV,
    # 25.800 dB over the first.
    set values [stepped {drop3 0.05 drop4 0.1 drop5 0.15 drop6 0.2 drop7 0.3 drop8 1.05 drop9 2}]
    dict with values {
        set above [expr {20*log10($op1db_mvpk) - $rf_first_db}]
        puts "p1db at a shallow bend: $op1db_mvpk mV, $ip1db_dbm dBm, [format %.4f $above] dB over the first"
        list [within $ip1db_dbm -3.2 0.01] [near $op1db_mvpk 779.74 0.005] [within $above 25.800 0.01]
    }
} -cleanup {
    unset -nocomplain values above op1db_mvpk ip1db_dbm rf_first_db
} -result {1 1 1}

test benches-6.5 {p1db of a tanh switching mixer follows the Fourier integral} -body {
    # Hand value: tanh_p1db solves b1(x)/x = 10^(-1/20) b1(x0)/x0 for the fundamental b1 of
    # tanh(x sin u), with x0 = 19.995 mV/0.28 V at -30 dBm, which gives x = 0.7170 and
    # (2/pi) 1.12 mA b1(x) 1 kohm/1.2619 = 360.6 mV at -9.965 dBm.
    lassign [tanh_p1db 1.12e-3 0.28 1e3] expected input
    set value [reading p1db tanh_mixer.spice op1db_mvpk]
    puts "p1db of the tanh mixer: $value mV against [format %.1f $expected] mV at [format %.3f $input] dBm"
    list [near $value $expected 0.02] [near $expected 360.6 0.001] $value
} -cleanup {
    unset -nocomplain expected input value
} -match glob -result {1 1 *}

# Print the stepped gains at -30, -9 and 0 dBm
proc stepped_gains {} {
    set lines {}
    foreach index {0 5 9} {
        lappend lines "let level${index}_db = cg_db\[$index\]" "print level${index}_db"
    }
    return $lines
}

test benches-6.6 {p1db reads the gain of separate gain runs at three levels} -body {
    # Hand value: the gain bench at each level, within 0.1 dB
    set record [schematic p1db p1db {} [stepped_gains]]
    set result {}
    foreach index {0 5 9} power {-30 -9 0} {
        set amplitude [expr {0.02*pow(10, ($power + 30)/20.0)}]
        set separate [dict get [schematic gain$index gain [list vif $amplitude]] cg_db]
        set gain [dict get $record level${index}_db]
        puts "gain at $power dBm: [format %.3f $gain] dB stepped, [format %.3f $separate] dB alone"
        lappend result [within $gain $separate 0.1]
    }
    set result
} -cleanup {
    unset -nocomplain record result index power amplitude separate gain
} -result {1 1 1}

test benches-6.7 {p1db on the schematic reads the same point one IF period later} -body {
    # Hand value: the same point within 2 % and 0.05 dB
    set early [schematic p1db p1db {} [stepped_gains]]

    # Hold each level one period longer, which reads it one period later
    set late [schematic p1db_later p1db {settle 2}]
    foreach name {op1db_mvpk ip1db_dbm} {
        puts "$name: [dict get $early $name] at a settle of one period, [dict get $late $name] at two"
    }
    list [near [dict get $late op1db_mvpk] [dict get $early op1db_mvpk] 0.02] \
        [within [dict get $late ip1db_dbm] [dict get $early ip1db_dbm] 0.05]
} -cleanup {
    unset -nocomplain early late name
} -result {1 1}

test benches-7.1 {ip3 reads the intercept of a cubic transconductor within 0.5 dB} -body {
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

test benches-7.2 {products of a cubic rise at 3 dB per dB and pass} -body {
    set log [logged ip3 cubic_mixer.spice {order 3}]
    list [within [figure $log slope_lower] 3.0 0.01] [within [figure $log slope_upper] 3.0 0.01] \
        [regexp -line {^oip3_mvpk = } $log]
} -result {1 1 1}

test benches-7.3 {products that rise at 2.6 dB per dB print no intercept} -body {
    set log [logged ip3 cubic_mixer.spice {order 2.6}]
    list [within [figure $log slope_lower] 2.6 0.01] [within [figure $log slope_upper] 2.6 0.01] \
        [regexp -line {^oip3_mvpk = } $log] [regexp {no oip3_mvpk: the products do not rise} $log]
} -result {1 1 0 1}

test benches-7.4 {products that rise at 3.4 dB per dB print no intercept} -body {
    set log [logged ip3 cubic_mixer.spice {order 3.4}]
    list [within [figure $log slope_lower] 3.4 0.01] [within [figure $log slope_upper] 3.4 0.01] \
        [regexp -line {^oip3_mvpk = } $log] [regexp {no oip3_mvpk: the products do not rise} $log]
} -result {1 1 0 1}

test benches-7.5 {intercepts 1.17 dB apart print no intercept} -body {
    # An input intercept of 0.2 V, from a3 = -(4/3) 4 mS/(0.2 V)^2. The products
    # still rise at exactly 3 dB per dB, but the wanted tones compress by
    # 1 - 3 (v/0.2 V)^2, which is 0.08 dB at the 11.24 mV of the lower level and
    # 0.87 dB at the 35.56 mV of the upper. The intercepts carry that to the
    # power 1.5 and differ by 1.30 - 0.12 = 1.17 dB.
    set log [logged ip3 cubic_mixer.spice {a3 -0.13333333}]
    list [within [figure $log slope_lower] 3.0 0.01] [within [figure $log spread_db] 1.17 0.02] \
        [regexp -line {^oip3_mvpk = } $log] [regexp {no oip3_mvpk: the intercepts at the two levels differ} $log]
} -result {1 1 0 1}

test benches-7.6 {ip3 on the schematic reads the same intercept one IF period later} -body {
    # Move the record by one IF period of 2.857 ns, 384 steps. The record stays
    # one whole base period long, so it stays coherent.
    set settled [schematic_reading ip3 oip3_mvpk]
    set later [schematic_reading ip3 oip3_mvpk {settle 174.285714n}]
    list [near $later $settled 0.02] $settled $later
} -match glob -result {1 * *}

cleanupTests

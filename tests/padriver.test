# Tests of the PA driver

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {blocks complex design netlist kit tables sizing check_sizing} {
    source [file join $root corbleed lib $library.tcl]
}
blocks::load
set cases [file join $root tests cases]
set scratch [makeDirectory padriver_scratch]
set good [file join $cases padriver_design.tcl]

# Take the benches of the driver
set bench_folder padriver
source [file join $root tests decks.tcl]

# Run the command line tool
proc corbleed {args} {
    global root
    set status [catch {exec tclsh [file join $root corbleed corbleed] {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code $output]
}

# Write a changed copy of the design inputs
proc edited {name script} {
    global good scratch
    set design [design::load $good]
    eval $script
    set path [file join $scratch $name.tcl]
    set handle [open $path w]
    puts $handle $design
    close $handle
    return $path
}

# Size a design file into a netlist that holds "old netlist" first;
# returns the exit code, the output and what the netlist holds afterwards
proc sized_over_old {name path} {
    global scratch
    set output [file join $scratch $name old.spice]
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle "old netlist\n"
    close $handle
    lassign [corbleed size $path -o $output] code message
    set handle [open $output]
    set kept [read $handle]
    close $handle
    return [list $code $message $kept]
}

# Chain bench

test padriver-1.1 {the chain reads 0 dB for 10 mV peak in 50 ohm} -body {
    # Hand value: (10 mV)^2 / (2 x 50 ohm) = 1 uW, the available power of
    # -30 dBm, so 0 dB; the image of 1 mV is -20 dBc and the 2LO of 0.5 mV
    # is -26.02 dBc. linearize at 512 samples per IF period reads 4.2 GHz
    # about 0.2 % low, so the 2LO is held to 0.02 dB.
    set log [logged chain synthetic_padriver.spice]
    puts "chain at 10 mV: [figure $log gain_db] dB"
    list [within [figure $log gain_db] 0.0 0.01] [within [figure $log image_dbc] -20.0 0.01] \
        [within [figure $log lo2_dbc] -26.02 0.02]
} -result {1 1 1}

test padriver-1.2 {the chain reads +6.02 dB for 20 mV peak in 50 ohm} -body {
    # Hand value: (20 mV)^2 / 100 ohm = 4 uW, 10 log10(4) = 6.021 dB; a
    # reading of voltage into power twice over would give 12.04 dB
    within [figure [logged chain synthetic_padriver.spice {amp_out 20m}] gain_db] 6.021 0.01
} -result 1

# Input capacitance

test padriver-2.1 {the input capacitance is the larger side, INP larger} -body {
    # Hand value: 40 fF at INP and 30 fF at INN give 40 fF
    set log [logged zin synthetic_padriver.spice {cap_p 40f cap_n 30f}]
    puts "zin with 40 and 30 fF: [figure $log cinp_ff] and [figure $log cinn_ff] fF"
    list [within [figure $log cin_ff] 40.0 0.01] [within [figure $log cinn_ff] 30.0 0.01]
} -result {1 1}

test padriver-2.2 {the input capacitance is the larger side, INN larger} -body {
    within [figure [logged zin synthetic_padriver.spice {cap_p 30f cap_n 40f}] cin_ff] 40.0 0.01
} -result 1

test padriver-2.3 {the zin bench reads the gain from the differential input} -body {
    # Hand value: 0.5 of 1 V differential is -6.021 dB
    within [figure [logged zin synthetic_padriver.spice {gain 0.5}] gain_db] -6.021 0.01
} -result 1

test padriver-2.4 {a missing vector fails the zin bench} -body {
    set text [string map {v(inn) v(innx)} [deck zin [list ".include [file join $cases synthetic_padriver.spice]"]]]
    kit::expect [kit::printed [kit::run [file join $scratch missing] missing $text]] {cin_ff} "zin bench"
} -returnCodes error -match glob -result {ngspice failed on *}

# Output match

test padriver-3.1 {s22 of a 50 ohm output lies below -40 dB} -body {
    expr {[figure [logged s22 synthetic_padriver.spice {rout 50}] s22_db] < -40}
} -result 1

test padriver-3.2 {s22 of a 100 ohm output is -9.54 dB} -body {
    # Hand value: (100 - 50)/(100 + 50) = 1/3, -9.542 dB
    within [figure [logged s22 synthetic_padriver.spice {rout 100}] s22_db] -9.542 0.01
} -result 1

# Compression

test padriver-4.1 {p1db prints no figure for a sweep whose gain falls 0.99 dB at the last level} -body {
    set log [logged p1db stepped_gain_padriver.spice {drop3 0.1 drop4 0.2 drop5 0.3 drop6 0.45 drop7 0.6 drop8 0.8 drop9 0.99}]
    set said [regexp {no 1 dB compression: the gain at the last level is (\S+) dB} $log -> drop]
    puts "p1db without compression: [expr {$said ? "said $drop dB" : "said nothing"}]"
    list [regexp -line {^op1db_dbm =} $log] $said [expr {$said && [within $drop -0.99 0.001]}]
} -result {0 1 1}

test padriver-4.2 {p1db interpolates a 1.01 dB drop at the last level} -body {
    # Hand value: -5 dBV at 0.8 dB and -3 dBV at 1.01 dB give a fraction of
    # 0.2/0.21 = 0.95238. With a gain of 1 the output at -5 dBV is
    # -5.8 dBV peak, or 4.2 dBm in 50 ohm, and at -3 dBV it is 5.99 dBm, so
    # op1db = 4.2 + 0.95238 x 1.79 = 5.905 dBm and ip1db = -3.095 dBV
    set log [logged p1db stepped_gain_padriver.spice {drop8 0.8 drop9 1.01}]
    puts "p1db at a 1.01 dB drop: [figure $log op1db_dbm] dBm"
    list [within [figure $log op1db_dbm] 5.905 0.01] [within [figure $log ip1db_dbv] -3.095 0.01]
} -result {1 1}

test padriver-4.3 {p1db reads the first level that drops 1 dB, not a later one} -body {
    # Hand value: 1.2 dB at -9 dBV after 0.6 dB at -11 dBV gives a fraction
    # of 0.4/0.6, so ip1db = -11 + 2 x 0.6667 = -9.667 dBV
    set log [logged p1db stepped_gain_padriver.spice {drop5 0.6 drop6 1.2 drop7 0.5 drop8 2.0 drop9 3.0}]
    within [figure $log ip1db_dbv] -9.667 0.01
} -result 1

# Prediction

test padriver-5.1 {a capacitor in series with a load adds as the hand calculation} -body {
    # Hand value: 100 fF in series with 50 fF is 33.33 fF
    set y [padriver::series [padriver::cap 100.0] [padriver::cap 50.0]]
    format %.4g [expr {1e15 * [lindex $y 1] / [lindex [padriver::cap 1e15] 1]}]
} -result 33.33

test padriver-5.2 {the end capacitance of an rppd bar agrees with an AC run of the kit's model} -body {
    # Second simulation: the admittance of one end of a 0.5 by 39.11 um bar,
    # the other end held, at 2.45 GHz
    set lines [list "rppd end capacitance" [kit::header tt] "V1 a 0 dc 0.8 ac 1" "XR a b 0 rppd w=0.5u l=39.11u" \
                   "VB b 0 0.8" ".control" "ac lin 1 2.45e9 2.45e9" \
                   "let end_ff = 1e15*imag(-i(v1))/(2*pi*2.45e9)" "print end_ff" ".endc" ".end"]
    set simulated [dict get [kit::expect [kit::printed [kit::run [file join $scratch rppd] rppd [join $lines \n]]] {end_ff} "rppd end"] end_ff]
    set predicted [padriver::rppd_end_ff {width 0.5 length 39.11}]
    puts "rppd end: predicted [format %.3f $predicted] fF, simulated [format %.3f $simulated] fF"
    near $predicted $simulated 0.05
} -result 1

test padriver-5.3 {the output impedance of a follower with no resistor is 1/gm} -body {
    # Hand value: gm 20 mS with a body share of 0.09 gives 1/(21.8 mS) =
    # 45.87 ohm, and a huge output capacitor adds nothing
    set device [dict create gm 0.02 gds 0.0 cgg 0.0 cgd 0.0 cdd 0.0 cdg 0.0]
    set z [padriver::output_impedance [dict create follower $device amplifier $device] \
               [dict create resistor 1e9 output 1e9]]
    format %.2f [lindex $z 0]
} -result 45.87

# Design inputs

test padriver-6.1 {the design inputs are read} -body {
    dict get [design::inputs $good] balun current
} -result 175

test padriver-6.2 {a missing input is refused and the old netlist kept} -body {
    lassign [sized_over_old missing [edited missing {dict unset design input_limit}]] code message kept
    list $code [string match "*missing key 'input_limit'*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test padriver-6.3 {a garbled design file is refused and the old netlist kept} -body {
    set path [file join $scratch garbled.tcl]
    set handle [open $path w]
    puts $handle "cell padriver\nkit ihp-sg13g2\npair \{tail 80"
    close $handle
    lassign [sized_over_old garbled $path] code message kept
    list $code [string match "*is not a Tcl dict*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test padriver-6.4 {an input pair that breaks 50 fF is refused and the old netlist kept} -body {
    # Eight fingers at gm/ID 12 predict about 59 fF on INN
    set path [edited wide {dict set design pair fingers 8; dict set design pair gm_id 12; dict set design input_limit 50}]
    lassign [sized_over_old wide $path] code message kept
    puts "wide pair: $message"
    list $code [string match "*predicted input capacitance of * fF at tt exceeds the limit of 50 fF*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test padriver-6.5 {an input pair just within 50 fF is sized} -body {
    # Eight fingers at gm/ID 11 predict about 49 fF on INN
    set path [edited within {dict set design pair fingers 8; dict set design pair gm_id 11; dict set design input_limit 50}]
    lassign [corbleed size $path -o [file join $scratch within.spice]] code message
    regexp {Input capacitance of INP and INN\s+(\S+) fF, (\S+) fF} $message -> inp inn
    puts "pair within the limit: $inp and $inn fF"
    list $code [expr {$inn > 45 && $inn <= 50}]
} -result {0 1}

test padriver-6.6 {a balun current that the budget cannot hold is refused} -body {
    lassign [sized_over_old budget [edited budget {dict set design balun current 260}]] code message kept
    list $code [string match "*exceeds the budget of 2700 uA*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test padriver-6.7 {a word where a number belongs is refused} -body {
    design::inputs [edited word {dict set design pair drop high}]
} -returnCodes error -match glob -result {*pair drop must be a number in V, not 'high'}

test padriver-6.8 {an input limit just past the predicted capacitance is refused} -body {
    # The good design predicts about 14 fF on INN, so 10 fF must be refused
    lassign [sized_over_old limit [edited limit {dict set design input_limit 10}]] code message kept
    list $code [string match "*exceeds the limit of 10 fF*" $message]
} -result {1 1}

cleanupTests

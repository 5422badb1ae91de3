# Tests of the LO buffer: its benches, its prediction and its design inputs

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {blocks complex design netlist kit tables sizing check_sizing} {
    source [file join $root corbleed lib $library.tcl]
}
blocks::load
set cases [file join $root tests cases]
set scratch [makeDirectory lobuf_scratch]
set good [file join $cases lobuf_design.tcl]

# Take the benches of the buffer
set bench_folder lobuf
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

# Drive bench

test lobuf-1.1 {the drive bench reads a phase error of 3 degrees when LON leads by 177 degrees} -body {
    set log [logged drive synthetic_lobuf.spice {phase_n 177}]
    list [within [figure $log phase_error_deg] 3.0 0.01] [near [figure $log lo_vpk] 0.59918 0.001]
} -result {1 1}

test lobuf-1.2 {the drive bench reads a phase error of 3 degrees when LON lags by 183 degrees} -body {
    set log [logged drive synthetic_lobuf.spice {phase_n 183}]
    within [figure $log phase_error_deg] 3.0 0.01
} -result 1

test lobuf-1.3 {the imbalance is the same with the larger amplitude on either side} -body {
    # Hand value: 20 log10(0.33/0.30) = 0.8279 dB
    set one [figure [logged drive synthetic_lobuf.spice {amp_p 0.33 amp_n 0.30}] imbalance_db]
    set other [figure [logged drive synthetic_lobuf.spice {amp_p 0.30 amp_n 0.33}] imbalance_db]
    list [within $one 0.8279 0.001] [within $other 0.8279 0.001]
} -result {1 1}

test lobuf-1.4 {the amplitude is the peak of LOP less LON} -body {
    # Hand value: 0.3 + 0.25 in antiphase is 0.55 V peak differential
    near [figure [logged drive synthetic_lobuf.spice {amp_p 0.3 amp_n 0.25}] lo_vpk] 0.55 0.001
} -result 1

test lobuf-1.5 {a record shorter than the two periods it reads fails} -body {
    set path [file join $scratch short.sp]
    set handle [open $path w]
    puts $handle [string map {{let stop = 18*period} {let stop = 1.5*period}} \
                      [deck drive [list ".include [file join $cases synthetic_lobuf.spice]"]]]
    close $handle
    set log [exec env SPICE_USERINIT_DIR=$scratch ngspice -b $path 2>@1]
    list [regexp {fewer than two LO periods} $log] [regexp -line {^lo_vpk = } $log]
} -result {1 0}

test lobuf-1.6 {a missing vector fails the drive bench} -body {
    set text [string map {v(lon) v(lonx)} [deck drive [list ".include [file join $cases synthetic_lobuf.spice]"]]]
    kit::expect [kit::printed [kit::run [file join $scratch missing] missing $text]] {lo_vpk} "drive bench"
} -returnCodes error -match glob -result {ngspice failed on *}

# Input match

test lobuf-2.1 {s11 of a 50 ohm input lies below -40 dB} -body {
    expr {[figure [logged s11 synthetic_lobuf.spice {rin 50}] s11_db] < -40}
} -result 1

test lobuf-2.2 {s11 of a 100 ohm input is -9.54 dB} -body {
    # Hand value: (100 - 50)/(100 + 50) = 1/3, -9.542 dB
    within [figure [logged s11 synthetic_lobuf.spice {rin 100}] s11_db] -9.542 0.01
} -result 1

# Prediction

test lobuf-3.1 {a stage's gain and pole equal the hand calculation} -body {
    # Hand value: 1 kohm and 60 fF at 2.1 GHz give |Z| = 1000 / sqrt(1 +
    # (2 pi 2.1e9 1e3 60e-15)^2) = 1000 / 1.2755 = 784.0 ohm, a gain of
    # 4 mS x 784.0 ohm = 3.136 and a pole of 1 / (2 pi 1 kohm 60 fF) = 2.653 GHz
    set node [lobuf::stage_node 1000.0 60.0 0.0 4.0 {0.0 0.0}]
    lmap key {z gain pole_ghz c_node r_node} {format %.4g [dict get $node $key]}
} -result {784 3.136 2.653 60 1000}

test lobuf-3.2 {a load behind a coupling capacitor adds the series capacitance} -body {
    # Hand value: 100 fF in series with 50 fF is 33.33 fF, and the load takes
    # 100 / 150 of the node's voltage
    lassign [lobuf::coupled 100.0 [list 0.0 [expr {2 * acos(-1) * 2.1e9 * 50e-15}]]] load share
    set node [lobuf::stage_node 1000.0 60.0 0.0 4.0 $load]
    list [format %.4g [dict get $node c_node]] [format %.4f $share]
} -result {93.33 0.6667}

test lobuf-3.3 {a cross capacitor returns its share of the Miller capacitance} -body {
    # Hand value: 50 + 5 x 3 - 10 x (3 - 1) = 45 fF
    lobuf::gate_ff 50.0 5.0 10.0 3.0
} -result 45.0

test lobuf-3.4 {a plate larger than the generator's is split into equal plates} -body {
    set plate [lobuf::plate 2400.0 ground]
    list [dict get $plate units] [expr {abs([lobuf::farads $plate] - 2400.0) < 1.0}] [expr {[dict get $plate width] <= 30.0}]
} -result {2 1 1}

test lobuf-3.5 {a capacitor below the smallest plate is refused} -body {
    lobuf::plate 5.0 cross3
} -returnCodes error -match glob -result {cross3 of 5 fF is below the smallest plate of * fF}

# Design inputs

test lobuf-4.1 {the design inputs are read} -body {
    dict get [design::inputs $good] stage3 tail
} -result 76

test lobuf-4.2 {a missing input is refused and the old netlist kept} -body {
    lassign [sized_over_old missing [edited missing {dict unset design lo_power}]] code message kept
    list $code [string match "*missing key 'lo_power'*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test lobuf-4.3 {a garbled design file is refused and the old netlist kept} -body {
    set path [file join $scratch garbled.tcl]
    set handle [open $path w]
    puts $handle "cell lobuf\nkit ihp-sg13g2\nstage1 \{tail 24"
    close $handle
    lassign [sized_over_old garbled $path] code message kept
    list $code [string match "*is not a Tcl dict*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test lobuf-4.4 {a stage current that the budget cannot hold is refused and the old netlist kept} -body {
    lassign [sized_over_old budget [edited budget {dict set design stage3 tail 120}]] code message kept
    list $code [string match "*exceeds the budget of 1800 uA*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test lobuf-4.5 {a gm/ID that the tables cannot reach is refused and the old netlist kept} -body {
    lassign [sized_over_old gmid [edited gmid {dict set design stage2 gm_id 39}]] code message kept
    list $code [string match "*gm/ID of 39* lies outside the table*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test lobuf-4.6 {a word where a number belongs is refused} -body {
    design::inputs [edited word {dict set design stage1 drop high}]
} -returnCodes error -match glob -result {*stage1 drop must be a number in V, not 'high'}

test lobuf-4.7 {a load netlist that does not exist is refused} -body {
    design::inputs [edited noload {dict set design load netlist netlist/nosuch.spice}]
} -returnCodes error -match glob -result {*the netlist netlist/nosuch.spice of the block that the buffer drives does not exist}

cleanupTests

# Tests of the cascoded hv mixer

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {blocks complex design netlist kit tables sizing check_sizing} {
    source [file join $root corbleed lib $library.tcl]
}
blocks::load
set cases [file join $root tests cases]
set scratch [makeDirectory mixer_hv_scratch]
set good [file join $cases mixer_hv_design.tcl]
set tables [file join $root build tables]

# Take the benches of the hv mixer
set bench_folder mixer_hv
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

# Run the dc bench on a netlist at a corner and supply, with the PSP
# operating point of the cascodes and transconductors beside its figures
proc dc_on {name netlist corner vdd} {
    global scratch
    set control {}
    foreach {figure instance} {c1 xmc1 c2 xmc2 t1 xm1 t2 xm2} {
        lappend control "let psp_$figure = @n.xdut.$instance.nsg13_hv_nmos\[vds\]" "print psp_$figure"
    }
    set saved [lmap instance {xmc1 xmc2 xm1 xm2} {string cat "@n.xdut.$instance.nsg13_hv_nmos\[vds\]"}]
    set text [deck dc [list [kit::header $corner] ".include $netlist"] [list vdd $vdd] \
                  [concat [list "save all [join $saved]" "op"] $control]]
    # Keep the deck beside its start-up file, because ngspice prefers the
    # one in the deck's folder, which decks.tcl writes without the models
    set path [file join $scratch models $name.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    set log [exec env SPICE_USERINIT_DIR=[file join $scratch models] OMP_NUM_THREADS=1 ngspice -b $path 2>@1]
    if {[llength [kit::errors $log]]} {
        error "ngspice failed on $name: [lindex [kit::errors $log] 0]"
    }
    return $log
}

# Start-up file with the kit's models for the runs on the schematic
file mkdir [file join $scratch models]
kit::spiceinit [file join $scratch models] {}

# Sized design of the inputs of the tests, made once
proc sized {} {
    global good tables sized_result
    if {![info exists sized_result]} {
        puts "mixer_hv.test: sizing [file tail $good]"
        set sized_result [mixer_hv::size [design::inputs $good] $tables]
    }
    return $sized_result
}

# dc bench

test mixer_hv-1.1 {the headroom figures take the lesser of each pair, the lesser on the second side} -body {
    # Hand value: cascodes 0.9 - 0.4 = 0.5 and 0.7 - 0.5 = 0.2 V, transconductors 0.4 and 0.5 V
    set log [logged dc synthetic_mixer_hv.spice {dn1 0.4 dn2 0.5 cn1 0.9 cn2 0.7}]
    list [within [figure $log cascode_vds_mv] 200 0.01] [within [figure $log transconductor_vds_mv] 400 0.01]
} -result {1 1}

test mixer_hv-1.2 {the headroom figures take the lesser of each pair, the lesser on the first side} -body {
    # Hand value: cascodes 0.6 - 0.45 = 0.15 and 0.9 - 0.3 = 0.6 V, transconductors 0.45 and 0.3 V
    set log [logged dc synthetic_mixer_hv.spice {dn1 0.45 dn2 0.3 cn1 0.6 cn2 0.9}]
    list [within [figure $log cascode_vds_mv] 150 0.01] [within [figure $log transconductor_vds_mv] 300 0.01]
} -result {1 1}

test mixer_hv-1.3 {a cascode 1 mV past the limit reads 249 mV and one 1 mV inside reads 251 mV} -body {
    set below [figure [logged dc synthetic_mixer_hv.spice {dn1 0.4 dn2 0.4 cn1 0.649 cn2 0.9}] cascode_vds_mv]
    set above [figure [logged dc synthetic_mixer_hv.spice {dn1 0.4 dn2 0.4 cn1 0.651 cn2 0.9}] cascode_vds_mv]
    list [within $below 249 0.01] [within $above 251 0.01]
} -result {1 1}

test mixer_hv-1.4 {a netlist without the labelled nets fails the dc bench} -body {
    set path [file join $scratch unlabelled.spice]
    set handle [open $path w]
    puts $handle ".subckt mixer_hv VDD VSS IFP IFN LOP LON RFP RFN IBIAS\nRSUP VDD VSS 5k\n.ends mixer_hv"
    close $handle
    set log [file join $scratch unlabelled.sp]
    set handle [open $log w]
    puts $handle [deck dc [list ".include $path"]]
    close $handle
    set output [exec env SPICE_USERINIT_DIR=$scratch ngspice -b $log 2>@1]
    list [regexp -line {^cascode_vds_mv = } $output] [expr {[llength [kit::errors $output]] > 0}]
} -result {0 1}

# loft bench

test mixer_hv-2.1 {the loft bench reads the LO and 2LO tones apart} -body {
    # Hand value: 4 mV of LO and 7 mV of 2LO, peak differential. The 2LO
    # line has 32 points a period, and the transient reads it 0.4 % low.
    set log [logged loft synthetic_mixer_hv.spice {lo 4m lo2 7m}]
    list [near [figure $log lo_mvpk] 4.0 0.002] [near [figure $log lo2_mvpk] 7.0 0.01]
} -result {1 1}

test mixer_hv-2.2 {the loft bench reads 2LO alone without an LO line} -body {
    set log [logged loft synthetic_mixer_hv.spice {lo 0 lo2 5m}]
    list [expr {[figure $log lo_mvpk] < 0.01}] [near [figure $log lo2_mvpk] 5.0 0.01]
} -result {1 1}

# Headroom on the schematic

test mixer_hv-3.1 {the dc bench's headroom equals the PSP VDS of the cascodes and transconductors at ss and 2.0 V} -body {
    set log [dc_on op_ss [file join $root netlist mixer_hv.spice] ss 2.0]
    set cascode [expr {1000 * min([figure $log psp_c1], [figure $log psp_c2])}]
    set input [expr {1000 * min([figure $log psp_t1], [figure $log psp_t2])}]
    puts "mixer_hv-3.1: cascode [figure $log cascode_vds_mv] mV against $cascode mV, transconductor [figure $log transconductor_vds_mv] mV against $input mV"
    list [within [figure $log cascode_vds_mv] $cascode 0.5] [within [figure $log transconductor_vds_mv] $input 0.5]
} -result {1 1}

test mixer_hv-3.2 {the predicted cascode headroom at 2.0 V lies within 50 mV of the operating point at tt} -body {
    lassign [sized] design prediction
    set path [file join $scratch predicted.spice]
    netlist::save [mixer_hv::netlist $design test] $path
    set log [dc_on op_low $path tt 2.0]
    set predicted [expr {1000 * [dict get $prediction ends low.tt cascode_vds]}]
    puts "mixer_hv-3.2: predicted [format %.1f $predicted] mV, simulated [figure $log cascode_vds_mv] mV"
    within [figure $log cascode_vds_mv] $predicted 50
} -result 1

test mixer_hv-3.3 {a cascode gate tied to VDD, planted as a fault, fails the cascode headroom row} -body {
    set copy [file join $scratch fault]
    file delete -force $copy
    foreach path {netlist/mixer_hv.spice corbleed/lib/blocks/mixer_hv.tcl layout/mixer_hv/mixer_hv.tcl} {
        file mkdir [file join $copy [file dirname $path]]
        file copy [file join $root $path] [file join $copy $path]
    }
    exec patch -d $copy -p1 -i [file join $root tests faults cascode_gate_vdd.patch]
    set log [dc_on fault [file join $copy netlist mixer_hv.spice] tt 3.0]
    puts "mixer_hv-3.3: cascode headroom [figure $log cascode_vds_mv] mV with the gate at VDD"
    expr {[figure $log cascode_vds_mv] < 250}
} -result 1

# Body effect

test mixer_hv-4.1 {the body effect matches the operating points it was fitted to within 3 mV} -body {
    # Values: threshold rise of a 20 um by 0.45 um sg13_hv_nmos at tt
    set rises {0.5 0.0939 1.0 0.1712 1.5 0.2389 2.0 0.3002}
    set results {}
    foreach {vsb rise} $rises {
        lappend results [within [mixer_hv::body $vsb] $rise 0.003]
    }
    set results
} -result {1 1 1 1}

test mixer_hv-4.2 {a source below its bulk gets no body effect} -body {
    mixer_hv::body -0.2
} -result 0.0

# Design inputs

test mixer_hv-5.1 {the design inputs are read} -body {
    dict get [design::inputs $good] cell
} -result mixer_hv

test mixer_hv-5.2 {a missing input is refused and the old netlist kept} -body {
    lassign [sized_over_old missing [edited missing {dict unset design lo_drop}]] code message kept
    list $code [string match "*missing key 'lo_drop'*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test mixer_hv-5.3 {a garbled design file is refused and the old netlist kept} -body {
    set path [file join $scratch garbled.tcl]
    set handle [open $path w]
    puts $handle "cell mixer_hv\nkit ihp-sg13g2\ninput \{gm_id 8"
    close $handle
    lassign [sized_over_old garbled $path] code message kept
    list $code [string match "*is not a Tcl dict*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test mixer_hv-5.4 {supply ends out of order are refused} -body {
    lassign [sized_over_old order [edited order {dict set design supply low 3.1}]] code message kept
    list $code [string match "*supply low, nominal and high must rise in that order*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test mixer_hv-5.5 {a word where a number belongs is refused} -body {
    lassign [sized_over_old word [edited word {dict set design transconductor_vds low}]] code message kept
    list $code [string match "*transconductor_vds must be a number in V, not 'low'*" $message]
} -result {1 1}

test mixer_hv-5.6 {a design that leaves the cascodes less than their saturation voltage at 2.0 V is refused} -body {
    # The LO bias 0.7 V below VDD puts the cascode drains near the transconductor drains at 2.0 V
    lassign [sized_over_old starved [edited starved {dict set design lo_drop 0.7}]] code message kept
    puts "mixer_hv-5.6: $message"
    list $code [string match "*leaves the cascodes a VDS of * V at * and 2.00 V, less than their saturation voltage of*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test mixer_hv-5.7 {a design that puts more than 3.3 V across an hv device at its high supply is refused} -body {
    lassign [sized_over_old rated [edited rated {dict set design supply high 3.6}]] code message kept
    puts "mixer_hv-5.7: $message"
    list $code [string match "*puts * V across * at * and 3.60 V, above the hv devices' 3.3 V*" $message] $kept
} -result [list 1 1 "old netlist\n"]

test mixer_hv-5.9 {a bleed ratio of zero, which the sweep can ask for, is refused} -body {
    set inputs [design::inputs $good]
    dict set inputs bleed_ratio 0
    mixer_hv::counts $inputs
} -returnCodes error -match glob -result {a bleed ratio of 0 leaves no bleed unit*}

test mixer_hv-5.8 {a cell that is no block is refused with the blocks named} -body {
    lassign [sized_over_old nocell [edited nocell {dict set design cell mixer_lv}]] code message kept
    list $code [string match "*cell 'mixer_lv' is not a block that corbleed sizes, which are lobuf, mixer, mixer_hv*" $message]
} -result {1 1}

cleanupTests

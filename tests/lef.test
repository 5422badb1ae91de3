# Tests of the LEF abstracts of the blocks

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set lef_built [file join $root build lef mixer.lef]
set lef_gds [file join $root build layout mixer.gds]
set lef_scratch [makeDirectory lef_scratch]

# Skip the block's own LEF only when it is not built
testConstraint lefBuilt [expr {[file exists $lef_built] && [file exists $lef_gds]}]
set buffer_lef [file join $root build lef lobuf.lef]
set buffer_gds [file join $root build layout lobuf.gds]
testConstraint bufferLefBuilt [expr {[file exists $buffer_lef] && [file exists $buffer_gds]}]
set driver_lef [file join $root build lef padriver.lef]
set driver_gds [file join $root build layout padriver.gds]
testConstraint driverLefBuilt [expr {[file exists $driver_lef] && [file exists $driver_gds]}]
set hv_lef [file join $root build lef mixer_hv.lef]
set hv_gds [file join $root build layout mixer_hv.gds]
testConstraint hvLefBuilt [expr {[file exists $hv_lef] && [file exists $hv_gds]}]

source [file join $root tests klayout.tcl]

namespace eval leftest {
    # DIRECTION and USE of each port
    variable ports {
        VDD {INOUT POWER} VSS {INOUT GROUND} IFP {INPUT SIGNAL} IFN {INPUT SIGNAL}
        LOP {INPUT SIGNAL} LON {INPUT SIGNAL} RFP {OUTPUT SIGNAL} RFN {OUTPUT SIGNAL}
        IBIAS {INPUT SIGNAL}
    }

    # DIRECTION and USE of each port of the LO buffer
    variable buffer_ports {
        VDD {INOUT POWER} VSS {INOUT GROUND} LOIN {INPUT SIGNAL}
        LOP {OUTPUT SIGNAL} LON {OUTPUT SIGNAL} IBIAS {INPUT SIGNAL}
    }

    # DIRECTION and USE of each port of the PA driver
    variable driver_ports {
        VDD {INOUT POWER} VSS {INOUT GROUND} INP {INPUT SIGNAL}
        INN {INPUT SIGNAL} OUT {OUTPUT SIGNAL} IBIAS {INPUT SIGNAL}
    }
}

# Read the macro of a LEF file: its name, class, origin, size and each pin's
# direction, use and number of rectangles; a line of any other form is refused
proc leftest::read {path} {
    if {[catch {open $path} handle]} {error "cannot read $path: $handle"}
    set lines [split [::read $handle] \n]
    close $handle
    set lef [dict create pins {}]
    set open {}
    set pin ""
    set count 0
    foreach line $lines {
        incr count
        set line [string trim $line]
        set where "$path line $count"
        switch -regexp -matchvar match -- $line {
            {^(#.*)?$} {}
            {^(VERSION|NOWIREEXTENSIONATPIN|DIVIDERCHAR|BUSBITCHARS|FOREIGN|SYMMETRY|LAYER|ANTENNAGATEAREA|ANTENNADIFFAREA) [^;]+ ;$} {}
            {^(MACRO|PIN) (\S+)$} {
                lassign $match - kind name
                lappend open [list $kind $name]
                if {$kind eq "MACRO"} {
                    dict set lef macro $name
                } else {
                    set pin $name
                    dict set lef pins $pin {direction "" use "" rects 0}
                }
            }
            {^(PORT|OBS)$} {lappend open [list $line ""]}
            {^END( \S+)?$} {
                set name [string trim [lindex $match 1]]
                lassign [lindex $open end] kind expected
                if {$name eq "LIBRARY" && ![llength $open]} continue
                if {![llength $open] || $name ne $expected} {
                    error "$where: END $name closes [expr {[llength $open] ? "$kind $expected" : "nothing"}]"
                }
                if {$kind eq "PIN"} {set pin ""}
                set open [lrange $open 0 end-1]
            }
            {^CLASS (\S+) ;$} {dict set lef class [lindex $match 1]}
            {^ORIGIN (-?\d+(?:\.\d+)?) (-?\d+(?:\.\d+)?) ;$} {dict set lef origin [lrange $match 1 2]}
            {^SIZE (-?\d+(?:\.\d+)?) BY (-?\d+(?:\.\d+)?) ;$} {dict set lef size [lrange $match 1 2]}
            {^(DIRECTION|USE) (\S+) ;$} {
                if {$pin eq ""} {error "$where: [lindex $match 1] outside a PIN"}
                dict set lef pins $pin [string tolower [lindex $match 1]] [lindex $match 2]
            }
            {^RECT(?: -?\d+(?:\.\d+)?){4} ;$} {
                if {$pin ne ""} {dict set lef pins $pin rects [expr {[dict get $lef pins $pin rects] + 1}]}
            }
            default {error "$where: cannot read \"$line\""}
        }
    }
    if {[llength $open]} {error "$path ends inside [join [lindex $open end]]"}
    return $lef
}

# Check a LEF against the ports and an outline {x1 y1 x2 y2} in um, and
# return a summary or fail with every problem found; the mixer's macro and
# ports unless others are given
proc leftest::check {path outline {macro mixer} {ports ""}} {
    if {$ports eq ""} {set ports $leftest::ports}
    set lef [read $path]
    lassign $outline x1 y1 x2 y2
    set problems {}
    foreach {key wanted} [list macro $macro class BLOCK] {
        if {![dict exists $lef $key] || [dict get $lef $key] ne $wanted} {
            lappend problems "[string toupper $key] is not $wanted"
        }
    }
    foreach {key values} [list size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] origin [list [expr {-$x1}] [expr {-$y1}]]] {
        set given [expr {[dict exists $lef $key] ? [dict get $lef $key] : {}}]
        if {[llength $given] != 2 || abs([lindex $given 0] - [lindex $values 0]) > 0.0005 ||
                abs([lindex $given 1] - [lindex $values 1]) > 0.0005} {
            lappend problems "[string toupper $key] is {$given}, not the layout's [format {%.3f %.3f} {*}$values]"
        }
    }
    set pins [dict get $lef pins]
    dict for {name kind} $ports {
        if {![dict exists $pins $name]} {
            lappend problems "PIN $name is missing"
            continue
        }
        set found [list [dict get $pins $name direction] [dict get $pins $name use]]
        if {$found ne $kind} {lappend problems "PIN $name is {$found}, not {$kind}"}
        if {![dict get $pins $name rects]} {lappend problems "PIN $name has no RECT"}
    }
    foreach name [dict keys $pins] {
        if {![dict exists $ports $name]} {lappend problems "PIN $name is no port"}
    }
    if {[llength $problems]} {error "$path: [join $problems {; }]"}
    return "[dict size $pins] pins, SIZE [join [dict get $lef size] { BY }], ORIGIN [dict get $lef origin]"
}

# Write a LEF of the nine ports on a 10 by 5 um outline, with a string map
# applied to its text
proc leftest::write {name {edits {}}} {
    global lef_scratch
    variable ports
    set lines [list "# written case $name" "VERSION 5.7 ;" "MACRO mixer" "  CLASS BLOCK ;" \
        "  ORIGIN 5.000 0.000 ;" "  SIZE 10.000 BY 5.000 ;"]
    set x -4.5
    dict for {pin kind} $ports {
        lassign $kind direction use
        lappend lines "  PIN $pin" "    DIRECTION $direction ;" "    USE $use ;" "    PORT" \
            "      LAYER Metal2 ;" "        RECT [format {%.3f 0.000 %.3f 0.300} $x [expr {$x + 0.3}]] ;" \
            "    END" "  END $pin"
        set x [expr {$x + 1.0}]
    }
    lappend lines "  OBS" "      LAYER Metal1 ;" "        RECT -5.000 1.000 5.000 4.000 ;" "  END" \
        "END mixer" "END LIBRARY"
    set path [file join $lef_scratch $name.lef]
    set handle [open $path w]
    puts $handle [string map $edits [join $lines \n]]
    close $handle
    return $path
}

# Outline of the written cases
set lef_case_outline {-5 0 5 5}

test lef-1.1 {the built LEF has the nine pins with their direction and use, on the GDS outline} -constraints lefBuilt -body {
    lassign [klayout_run [file join $root tests cases gds_outline.py] gds $lef_gds] code outline
    list $code [llength $outline] [leftest::check $lef_built $outline]
} -match glob -result {0 4 {9 pins, SIZE * BY *, ORIGIN * *}}

test lef-1.2 {the built LEF's first line says it is generated, by what} -constraints lefBuilt -body {
    set handle [open $lef_built]
    set first [gets $handle]
    close $handle
    set first
} -match glob -result {# Generated by make lef: Magic lef write, run by layout/lef.tcl *}

test lef-2.1 {a written LEF of the nine ports passes} -body {
    leftest::check [leftest::write good] $lef_case_outline
} -result {9 pins, SIZE 10.000 BY 5.000, ORIGIN 5.000 0.000}

test lef-2.2 {a LEF without the pin RFN fails on that pin} -body {
    set path [leftest::write missing {"  PIN RFN" "  PIN XRFN" "  END RFN" "  END XRFN"}]
    leftest::check $path $lef_case_outline
} -returnCodes error -match glob -result {*/missing.lef: PIN RFN is missing; PIN XRFN is no port}

test lef-2.3 {a LEF that gives VDD the use SIGNAL and RFP the direction INPUT fails on both} -body {
    set path [leftest::write kinds {"USE POWER" "USE SIGNAL" "PIN RFP\n    DIRECTION OUTPUT" "PIN RFP\n    DIRECTION INPUT"}]
    leftest::check $path $lef_case_outline
} -returnCodes error -match glob -result {*/kinds.lef: PIN VDD is {INOUT SIGNAL}, not {INOUT POWER}; PIN RFP is {INPUT SIGNAL}, not {OUTPUT SIGNAL}}

test lef-2.4 {a SIZE 0.01 um short of the outline fails, and so does an ORIGIN off it} -body {
    set path [leftest::write size {"SIZE 10.000 BY" "SIZE 9.990 BY" "ORIGIN 5.000" "ORIGIN 4.000"}]
    leftest::check $path $lef_case_outline
} -returnCodes error -match glob -result {*/size.lef: SIZE is {9.990 5.000}, not the layout's 10.000 5.000; ORIGIN is {4.000 0.000}, not the layout's 5.000 0.000}

test lef-2.5 {a pin without a rectangle and a class other than BLOCK fail} -body {
    set path [leftest::write empty {"CLASS BLOCK" "CLASS CORE" "RECT -4.500 0.000 -4.200 0.300 ;" ""}]
    leftest::check $path $lef_case_outline
} -returnCodes error -match glob -result {*/empty.lef: CLASS is not BLOCK; PIN VDD has no RECT}

test lef-3.1 {a garbled line is refused with its line number} -body {
    set path [leftest::write garbled {"USE GROUND ;" "USE GROUND"}]
    leftest::check $path $lef_case_outline
} -returnCodes error -match glob -result {*/garbled.lef line 17: cannot read "USE GROUND"}

test lef-3.2 {a rectangle with a word for a number is refused} -body {
    set path [leftest::write word {"RECT -3.500 0.000" "RECT -3.500 zero"}]
    leftest::check $path $lef_case_outline
} -returnCodes error -match glob -result {*/word.lef line 20: cannot read "RECT -3.500 zero -3.200 0.300 ;"}

test lef-3.3 {a LEF cut short is refused} -body {
    set path [leftest::write cut {"  END IBIAS\n  OBS\n      LAYER Metal1 ;\n        RECT -5.000 1.000 5.000 4.000 ;\n  END\nEND mixer\nEND LIBRARY" ""}]
    leftest::check $path $lef_case_outline
} -returnCodes error -match glob -result {*/cut.lef ends inside PIN IBIAS}

test lef-3.4 {an END that names another pin is refused} -body {
    set path [leftest::write unmatched {"  END LOP" "  END LON"}]
    leftest::check $path $lef_case_outline
} -returnCodes error -match glob -result {*/unmatched.lef line 46: END LON closes PIN LOP}

test lef-3.5 {a missing LEF is refused} -body {
    leftest::check [file join $lef_scratch no_such.lef] $lef_case_outline
} -returnCodes error -match glob -result {cannot read */no_such.lef: couldn't open *: no such file or directory}

test lef-4.1 {the LO buffer's built LEF has its six pins with their direction and use, on the GDS outline} -constraints bufferLefBuilt -body {
    lassign [klayout_run [file join $root tests cases gds_outline.py] gds $buffer_gds] code outline
    list $code [llength $outline] [leftest::check $buffer_lef $outline lobuf $leftest::buffer_ports]
} -match glob -result {0 4 {6 pins, SIZE * BY *, ORIGIN *}}

test lef-4.2 {the mixer's LEF is refused as the LO buffer's} -constraints lefBuilt -body {
    lassign [klayout_run [file join $root tests cases gds_outline.py] gds $lef_gds] code outline
    leftest::check $lef_built $outline lobuf $leftest::buffer_ports
} -returnCodes error -match glob -result {*MACRO is not lobuf*PIN LOP is {INPUT SIGNAL}, not {OUTPUT SIGNAL}*PIN IFP is no port*}

test lef-5.1 {the PA driver's built LEF has its six pins with their direction and use, on the GDS outline} -constraints driverLefBuilt -body {
    lassign [klayout_run [file join $root tests cases gds_outline.py] gds $driver_gds] code outline
    list $code [llength $outline] [leftest::check $driver_lef $outline padriver $leftest::driver_ports]
} -match glob -result {0 4 {6 pins, SIZE * BY *, ORIGIN *}}

test lef-5.2 {the mixer's LEF is refused as the PA driver's} -constraints lefBuilt -body {
    lassign [klayout_run [file join $root tests cases gds_outline.py] gds $lef_gds] code outline
    leftest::check $lef_built $outline padriver $leftest::driver_ports
} -returnCodes error -match glob -result {*MACRO is not padriver*PIN IFP is no port*}

test lef-6.1 {the hv mixer's built LEF has its nine pins with their direction and use, on the GDS outline} -constraints hvLefBuilt -body {
    lassign [klayout_run [file join $root tests cases gds_outline.py] gds $hv_gds] code outline
    list $code [llength $outline] [leftest::check $hv_lef $outline mixer_hv]
} -match glob -result {0 4 {9 pins, SIZE * BY *, ORIGIN *}}

test lef-6.2 {the mixer's LEF is refused as the hv mixer's} -constraints lefBuilt -body {
    lassign [klayout_run [file join $root tests cases gds_outline.py] gds $hv_gds] code outline
    leftest::check $lef_built $outline mixer_hv
} -returnCodes error -match glob -result {*MACRO is not mixer_hv*}

cleanupTests

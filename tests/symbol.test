# Tests of the xschem symbol of the mixer and its check

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root views check_symbol.tcl]
set symbol [file join $root views mixer.sym]
set schematic [file join $root tests cases symbol_top.sch]
set scratch [makeDirectory symbol_scratch]

# Run the check on a symbol, with the case's schematic unless another is
# given, into a run folder of its own; returns its exit code and lines
#
# Tcl adds a line of its own to the output of a failing command, so it is
# taken off.
proc check {what run symbolpath args} {
    global script scratch schematic
    puts "symbol: checking $what"
    flush stdout
    set extra [dict merge [list -c $schematic] $args]
    set status [catch {exec tclsh $script -s $symbolpath {*}$extra -o [file join $scratch $run] 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code {*}[split [string trim $output] \n]]
}

# Write a file and return its path
proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Text of the symbol
proc symbol_text {{path ""}} {
    global symbol
    if {$path eq ""} {set path $symbol}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Line of a pin of the symbol
proc pin_line {text name} {
    if {![regexp -line "^B 5 \[^\{\]*\\\{name=$name dir=\[a-z\]+\\\}\$" $text line]} {
        error "the symbol has no pin $name"
    }
    return $line
}

# A faulted copy of the symbol under its own name in a folder of its own,
# whose first line says that it is a deliberate test bug
proc faulted {folder bug text} {
    global scratch
    if {![regsub {^v \{} $text "v \{Deliberate test bug: $bug\n" text]} {
        error "the symbol does not start with its version line"
    }
    write [file join $scratch $folder mixer.sym] $text
}

test symbol-1.1 {the symbol's nodes follow the ports of .subckt mixer, and its pins carry their directions} -body {
    check "views/mixer.sym" good $symbol
} -match glob -result {0 {symbol: views/mixer.sym, pins VDD inout, VSS inout, IFP in, IFN in, LOP in, LON in, RFP out, RFN out, IBIAS in} {symbol: xschem netlisted tests/cases/symbol_top.sch into build/tests/*symbol_scratch/good/symbol_top.spice} {symbol: X1 vdd_rail gnd_rail if_in_p if_in_n lo_in_p lo_in_n rf_out_p rf_out_n iref_10u mixer} {symbol: pass, the nodes of X1 reach VDD VSS IFP IFN LOP LON RFP RFN IBIAS, the port order of .subckt mixer in netlist/mixer.spice}}

test symbol-1.2 {the symbol is a subcircuit whose instance line is named X1 and calls mixer} -body {
    set text [symbol_text]
    list [regexp -line {^K \{type=subcircuit$} $text] [regexp -line {^format="@name @pinlist @symname"$} $text] \
        [regexp -line {^template="name=X1"$} $text]
} -result {1 1 1}

test symbol-2.1 {a copy with the places of LOP and LON swapped fails on both nodes} -body {
    set text [symbol_text]
    set lop [pin_line $text LOP]
    set lon [pin_line $text LON]
    regexp {^(B 5 [^\{]*)(\{.*)$} $lop -> lop_place lop_name
    regexp {^(B 5 [^\{]*)(\{.*)$} $lon -> lon_place lon_name
    set text [string map [list $lop $lon_place$lop_name $lon $lop_place$lon_name] $text]
    set copy [faulted swapped_places "the pins LOP and LON trade places, so the wire drawn at LOP reaches the subcircuit's LON" $text]
    check "a copy with LOP and LON in each other's place" swapped_places $copy
} -match glob -result {1 {symbol: */swapped_places/mixer.sym, pins VDD inout, VSS inout, IFP in, IFN in, LOP in, LON in, RFP out, RFN out, IBIAS in} {symbol: xschem netlisted *} {symbol: X1 vdd_rail gnd_rail if_in_p if_in_n lo_in_n lo_in_p rf_out_p rf_out_n iref_10u mixer} {symbol: MISS node 5: .subckt mixer has LOP there, X1 has lo_in_n, the net wired to pin LON} {symbol: MISS node 6: .subckt mixer has LON there, X1 has lo_in_p, the net wired to pin LOP} {symbol: FAIL, 2 of 9 nodes of X1 are out of the port order of .subckt mixer in netlist/mixer.spice}}

test symbol-2.2 {a copy that lists RFP and RFN in each other's order fails on both nodes} -body {
    set text [symbol_text]
    set rfp [pin_line $text RFP]
    set rfn [pin_line $text RFN]
    set text [string map [list $rfp $rfn $rfn $rfp] $text]
    set copy [faulted swapped_order "the pins RFP and RFN are listed in each other's order, which @pinlist follows" $text]
    check "a copy with RFP and RFN out of order" swapped_order $copy
} -match glob -result {1 {symbol: */swapped_order/mixer.sym, pins VDD inout, VSS inout, IFP in, IFN in, LOP in, LON in, RFN out, RFP out, IBIAS in} {symbol: xschem netlisted *} {symbol: X1 vdd_rail gnd_rail if_in_p if_in_n lo_in_p lo_in_n rf_out_n rf_out_p iref_10u mixer} {symbol: MISS node 7: .subckt mixer has RFP there, X1 has rf_out_n, the net wired to pin RFN} {symbol: MISS node 8: .subckt mixer has RFN there, X1 has rf_out_p, the net wired to pin RFP} {symbol: FAIL, 2 of 9 nodes of X1 are out of the port order of .subckt mixer in netlist/mixer.spice}}

test symbol-2.3 {the faulted copies say in their first line that they are deliberate test bugs} -body {
    lmap folder {swapped_places swapped_order} {
        set handle [open [file join $scratch $folder mixer.sym]]
        set line [gets $handle]
        close $handle
        string match "v \{Deliberate test bug: *" $line
    }
} -result {1 1}

test symbol-3.1 {a missing symbol file is an error} -body {
    check "a missing symbol" missing [file join $scratch missing mixer.sym]
} -match glob -result {1 {symbol: error: symbol */symbol_scratch/missing/mixer.sym does not exist}}

test symbol-3.2 {a symbol that xschem cannot find under the name that the schematic places is an error} -body {
    set copy [write [file join $scratch renamed mixer_renamed.sym] [symbol_text]]
    check "a symbol under another name" renamed $copy
} -match glob -result {1 {symbol: error: xschem failed on tests/cases/symbol_top.sch (exit *): *Symbol not found: mixer.sym*}}

test symbol-3.3 {a schematic cut short in the symbol's line is an xschem error} -body {
    set handle [open $schematic]
    set text [read $handle]
    close $handle
    set cut [write [file join $scratch cut symbol_top.sch] [string range $text 0 [expr {[string first "C {mixer.sym}" $text] + 21}]]]
    check "a schematic cut short" cut $symbol -c $cut
} -match glob -result {1 {symbol: error: xschem failed on */cut/symbol_top.sch (exit *): *malformed*missing close brace*}}

test symbol-3.4 {a schematic with a brace left out is an xschem error} -body {
    set handle [open $schematic]
    set text [read $handle]
    close $handle
    set garbled [write [file join $scratch brace symbol_top.sch] [string map [list "name=X1\}" name=X1] $text]]
    check "a schematic without a closing brace" brace $symbol -c $garbled
} -match glob -result {1 {symbol: error: xschem complained on */brace/symbol_top.sch: SKIPPING *}}

test symbol-3.5 {a missing schematic is an error} -body {
    check "a missing schematic" noschematic $symbol -c [file join $scratch no_such.sch]
} -match glob -result {1 {symbol: error: schematic */symbol_scratch/no_such.sch does not exist}}

test symbol-3.6 {a netlist without .subckt mixer is an error} -body {
    set netlist [write [file join $scratch other.spice] ".subckt other a b\nR1 a b 1k\n.ends\n"]
    check "a netlist without the subcircuit" nosubckt $symbol -n $netlist
} -match glob -result {1 {symbol: error: */symbol_scratch/other.spice holds no .subckt mixer}}

set lobuf_symbol [file join $root views lobuf.sym]
set lobuf_args [list -c [file join $root tests cases symbol_lobuf.sch] -n [file join $root netlist lobuf.spice] -k lobuf]

test symbol-4.1 {the LO buffer's symbol follows the ports of .subckt lobuf, and its pins carry their directions} -body {
    check "views/lobuf.sym" lobuf $lobuf_symbol {*}$lobuf_args
} -match glob -result {0 {symbol: views/lobuf.sym, pins VDD inout, VSS inout, LOIN in, LOP out, LON out, IBIAS in} {symbol: xschem netlisted tests/cases/symbol_lobuf.sch into *} {symbol: X1 vdd_rail gnd_rail lo_in lo_out_p lo_out_n iref_10u lobuf} {symbol: pass, the nodes of X1 reach VDD VSS LOIN LOP LON IBIAS, the port order of .subckt lobuf in netlist/lobuf.spice}}

test symbol-4.2 {the LO buffer's symbol with the places of LOP and LON exchanged fails on both nodes} -body {
    set text [string map {"97.5 -22.5 102.5 -17.5 \{name=LOP" "97.5 17.5 102.5 22.5 \{name=LOP"
                          "97.5 17.5 102.5 22.5 \{name=LON" "97.5 -22.5 102.5 -17.5 \{name=LON"} [symbol_text $lobuf_symbol]]
    regsub {^v \{} $text "v \{Deliberate test bug: LOP and LON in each other's place\n" text
    check "a buffer symbol with its outputs exchanged" lobuf_swapped [write [file join $scratch lobuf_swapped lobuf.sym] $text] {*}$lobuf_args
} -match glob -result {1 * {symbol: MISS node 4:*} {symbol: MISS node 5:*} {symbol: FAIL, 2 of 6 nodes of X1 are out of the port order of .subckt lobuf in netlist/lobuf.spice}}

set padriver_symbol [file join $root views padriver.sym]
set padriver_args [list -c [file join $root tests cases symbol_padriver.sch] -n [file join $root netlist padriver.spice] -k padriver]

test symbol-5.1 {the PA driver's symbol follows the ports of .subckt padriver, and its pins carry their directions} -body {
    check "views/padriver.sym" padriver $padriver_symbol {*}$padriver_args
} -match glob -result {0 {symbol: views/padriver.sym, pins VDD inout, VSS inout, INP in, INN in, OUT out, IBIAS in} {symbol: xschem netlisted tests/cases/symbol_padriver.sch into *} {symbol: X1 vdd_rail gnd_rail rf_in_p rf_in_n rf_out iref_10u padriver} {symbol: pass, the nodes of X1 reach VDD VSS INP INN OUT IBIAS, the port order of .subckt padriver in netlist/padriver.spice}}

test symbol-5.2 {the PA driver's symbol with the places of INP and INN exchanged fails on both nodes} -body {
    set text [string map {"-102.5 -22.5 -97.5 -17.5 \{name=INP" "-102.5 17.5 -97.5 22.5 \{name=INP"
                          "-102.5 17.5 -97.5 22.5 \{name=INN" "-102.5 -22.5 -97.5 -17.5 \{name=INN"} [symbol_text $padriver_symbol]]
    regsub {^v \{} $text "v \{Deliberate test bug: INP and INN in each other's place\n" text
    check "a driver symbol with its inputs exchanged" padriver_swapped [write [file join $scratch padriver_swapped padriver.sym] $text] {*}$padriver_args
} -match glob -result {1 * {symbol: MISS node 3:*} {symbol: MISS node 4:*} {symbol: FAIL, 2 of 6 nodes of X1 are out of the port order of .subckt padriver in netlist/padriver.spice}}

set hv_symbol [file join $root views mixer_hv.sym]
set hv_args [list -c [file join $root tests cases symbol_mixer_hv.sch] -n [file join $root netlist mixer_hv.spice] -k mixer_hv]

test symbol-6.1 {the hv mixer's symbol follows the ports of .subckt mixer_hv, and its pins carry their directions} -body {
    check "views/mixer_hv.sym" mixer_hv $hv_symbol {*}$hv_args
} -match glob -result {0 {symbol: views/mixer_hv.sym, pins VDD inout, VSS inout, IFP in, IFN in, LOP in, LON in, RFP out, RFN out, IBIAS in} {symbol: xschem netlisted tests/cases/symbol_mixer_hv.sch into *} {symbol: X1 vdd_rail gnd_rail if_in_p if_in_n lo_in_p lo_in_n rf_out_p rf_out_n iref_10u mixer_hv} {symbol: pass, the nodes of X1 reach VDD VSS IFP IFN LOP LON RFP RFN IBIAS, the port order of .subckt mixer_hv in netlist/mixer_hv.spice}}

test symbol-6.2 {the hv mixer's symbol checked against the mixer's netlist finds no .subckt mixer_hv} -body {
    check "the hv symbol against the mixer's netlist" mixer_hv_other $hv_symbol {*}[lreplace $hv_args 3 3 [file join $root netlist mixer.spice]]
} -match glob -result {1 {symbol: error: netlist/mixer.spice holds no .subckt mixer_hv}}

cleanupTests

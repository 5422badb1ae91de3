#!/usr/bin/env tclsh
# Symbol check of a block

namespace eval symcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell mixer
}

# A path as printed: relative to the project when it lies inside it
proc symcheck::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Text of a file, or an error that names it
proc symcheck::slurp {path what} {
    if {![file isfile $path]} {
        error "$what [shown $path] does not exist"
    }
    if {[catch {open $path} handle]} {
        error "cannot read $what [shown $path]: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}

# SPICE lines with their continuation lines joined
proc symcheck::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Ports of .subckt CELL in a netlist, in order
proc symcheck::ports {netlist} {
    variable cell
    foreach line [spice_lines [slurp $netlist netlist]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            set ports [lmap word [lrange $words 2 end] {
                if {[string match *=* $word]} break
                set word
            }]
            if {![llength $ports]} {
                error ".subckt $cell in [shown $netlist] has no ports"
            }
            return $ports
        }
    }
    error "[shown $netlist] holds no .subckt $cell"
}

# Pins of a symbol in the order of its file, which @pinlist follows, each
# as a name and its direction
proc symcheck::pins {symbol} {
    set pins {}
    foreach line [split [slurp $symbol symbol] \n] {
        if {[regexp {^B\s+5\s.*\{(.*)\}\s*$} $line -> attributes]} {
            set name [expr {[regexp {(?:^|\s)name=(\S+)} $attributes -> value] ? $value : "?"}]
            set dir [expr {[regexp {(?:^|\s)dir=(\S+)} $attributes -> value] ? $value : "none"}]
            lappend pins $name $dir
        }
    }
    if {![llength $pins]} {
        error "symbol [shown $symbol] has no pins"
    }
    return $pins
}

# Net of each labelled pin of the schematic: its labels carry lab= and pin=
proc symcheck::wiring {schematic} {
    set wiring [dict create]
    foreach line [split [slurp $schematic schematic] \n] {
        if {![regexp {^C\s+\{[^\}]*\}.*\{(.*)\}\s*$} $line -> attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)pin=(\S+)} $attributes -> pin] || ![regexp {(?:^|\s)lab=(\S+)} $attributes -> net]} {
            continue
        }
        if {[dict exists $wiring $net]} {
            error "schematic [shown $schematic] names net $net at pins [dict get $wiring $net] and $pin; every net must differ"
        }
        if {$pin in [dict values $wiring]} {
            error "schematic [shown $schematic] labels pin $pin twice"
        }
        dict set wiring $net $pin
    }
    return $wiring
}

# Netlist a schematic with xschem in FOLDER, the symbol's folder first in
# its library path; returns the path of the netlist
proc symcheck::netlist {schematic symbol folder} {
    global env
    if {[auto_execok xschem] eq ""} {
        error "xschem is not installed"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        error "the kit's xschemrc $rcfile does not exist"
    }
    if {![file isfile $schematic]} {
        error "schematic [shown $schematic] does not exist"
    }
    set schematic [file normalize $schematic]
    set library [file dirname [file normalize $symbol]]
    set name [file rootname [file tail $schematic]]
    file mkdir $folder
    set folder [file normalize $folder]
    set output [file join $folder $name.spice]
    set log [file join $folder $name.log]
    file delete $output $log

    # xschem's exit code counts its netlist errors; the kit's rc file reads
    # PDK, which must name this kit
    set path "set XSCHEM_LIBRARY_PATH \[join \[list [list $library] \$XSCHEM_LIBRARY_PATH\] :\]"
    # Run inside the output folder, because xschem also looks for symbols
    # in its working folder and would find one that the library path lacks
    set here [pwd]
    cd $folder
    set status [catch {
        exec env PDK=ihp-sg13g2 xschem -q -x -r -n -s --rcfile $rcfile --tcl $path \
            -o $folder --netlist_filename $name.spice $schematic < /dev/null >& $log
    } message options]
    cd $here

    set text [expr {[file exists $log] ? [slurp $log log] : $message}]
    set complaints {}
    foreach line [split $text \n] {
        if {[regexp {(?i)error|warning|skip|not found|unable|missing|cannot|can not|couldn't} $line]
            && [string trim $line] ni $complaints} {
            lappend complaints [string trim $line]
        }
    }
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        error "xschem failed on [shown $schematic] (exit $code): [join [lrange $complaints 0 4] {; }]"
    }
    if {[llength $complaints]} {
        error "xschem complained on [shown $schematic]: [join [lrange $complaints 0 4] {; }]"
    }
    if {![file isfile $output]} {
        error "xschem wrote no netlist [shown $output]"
    }
    return $output
}

# Instances of the cell in a written netlist, each as its name and nodes
proc symcheck::instances {netlist} {
    variable cell
    set found {}
    foreach line [spice_lines [slurp $netlist netlist]] {
        if {[string match -nocase {*IS MISSING*} $line]} {
            error "xschem found no symbol for an instance: [string trim $line]"
        }
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set words [lmap word $words {
            if {[string match *=* $word]} break
            set word
        }]
        if {[lindex $words end] eq $cell} {
            lappend found [lindex $words 0] [lrange $words 1 end-1]
        }
    }
    return $found
}

# Compare the instance line with the subcircuit; returns the lines to print
# and whether the order agrees
proc symcheck::compare {symbol schematic netlist folder} {
    variable cell
    set ports [ports $netlist]
    set lines {}
    set pins [pins $symbol]
    lappend lines "symbol: [shown $symbol], pins [join [lmap {name dir} $pins {string cat $name " " $dir}] {, }]"
    set written [netlist $schematic $symbol $folder]
    set wiring [wiring $schematic]
    lappend lines "symbol: xschem netlisted [shown $schematic] into [shown $written]"

    set found [instances $written]
    if {[llength $found] != 2} {
        error "[shown $written] holds [expr {[llength $found] / 2}] instances of $cell, not one"
    }
    lassign $found name nodes
    lappend lines "symbol: $name [join $nodes] $cell"
    foreach port $ports {
        if {$port ni [dict values $wiring]} {
            error "schematic [shown $schematic] labels no net at pin $port"
        }
    }
    if {[llength $nodes] != [llength $ports]} {
        error "$name has [llength $nodes] nodes and .subckt $cell has [llength $ports] ports"
    }

    set misses 0
    set reached {}
    foreach node $nodes port $ports position [lsearch -all $ports *] {
        set pin [expr {[dict exists $wiring $node] ? [dict get $wiring $node] : ""}]
        lappend reached $pin
        if {$pin ne $port} {
            incr misses
            set held [expr {$pin eq "" ? "a net that no label of the schematic names" : "the net wired to pin $pin"}]
            lappend lines "symbol: MISS node [expr {$position + 1}]: .subckt $cell has $port there, $name has $node, $held"
        }
    }
    if {$misses} {
        lappend lines "symbol: FAIL, $misses of [llength $ports] nodes of $name are out of the port order of .subckt $cell in [shown $netlist]"
    } else {
        lappend lines "symbol: pass, the nodes of $name reach [join $reached], the port order of .subckt $cell in [shown $netlist]"
    }
    return [list [expr {$misses == 0}] $lines]
}

# Command line
proc symcheck::main {arguments} {
    variable root
    variable cell
    set options [dict create -s [file join $root views mixer.sym] -c [file join $root tests cases symbol_top.sch] \
        -n [file join $root netlist mixer.spice] -o [file join $root build symbol] -k mixer]
    if {[llength $arguments] % 2} {
        puts stderr "usage: check_symbol.tcl \[-s SYMBOL\] \[-c SCHEMATIC\] \[-n NETLIST\] \[-o FOLDER\] \[-k CELL\]"
        exit 2
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            puts stderr "check_symbol.tcl: unknown option $key"
            exit 2
        }
        dict set options $key $value
    }
    set cell [dict get $options -k]
    if {[catch {compare [dict get $options -s] [dict get $options -c] [dict get $options -n] [dict get $options -o]} result]} {
        puts "symbol: error: $result"
        exit 1
    }
    lassign $result passed lines
    puts [join $lines \n]
    exit [expr {!$passed}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    symcheck::main $argv
}

# LEF abstract of the mixer

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root corbleed lib netlist.tcl]

namespace eval lef {
    # Magic's class and use of each port
    variable ports {
        VDD   {bidirectional power}
        VSS   {bidirectional ground}
        IFP   {input signal}
        IFN   {input signal}
        LOP   {input signal}
        LON   {input signal}
        RFP   {output signal}
        RFN   {output signal}
        IBIAS {input signal}
    }
}

# Names of the ports of the loaded cell, by index
#
# Magic prints its errors and goes on, so every step is read back.
proc lef::layout_ports {} {
    set names {}
    set last [port last]
    if {$last eq ""} {error "the cell has no ports"}
    set index [port first]
    while {1} {
        lappend names [port $index name]
        if {$index == $last} break
        set index [port $index next]
    }
    return $names
}

# Give every port its class and use, and check that Magic took them
proc lef::classify {} {
    variable ports
    set names [layout_ports]
    if {[lsort $names] ne [lsort [dict keys $ports]]} {
        error "the layout's ports are {$names}, the table's {[dict keys $ports]}"
    }
    if {[lsort $names] ne [lsort $netlist::ports]} {
        error "the layout's ports are {$names}, the netlist's {$netlist::ports}"
    }
    dict for {name kind} $ports {
        lassign $kind class use
        port $name class $class
        port $name use $use
        if {[port $name class] ne $class || [port $name use] ne $use} {
            error "port $name reads back as [port $name class] [port $name use], not $class $use"
        }
    }
}

set out [file normalize [expr {[info exists env(LEF)] ? $env(LEF) : [file join $root build lef mixer.lef.partial]}]]
set layout [file join $root build layout]
file mkdir [file dirname $out]
file delete $out

if {[catch {
    if {![file exists [file join $layout mixer.mag]]} {
        error "[file join $layout mixer.mag] is missing: run make layout"
    }
    # Load the built cells, which are never saved, so the layout stays as drawn
    cd $layout
    load mixer

    # The port commands act on the cell under the box
    select top cell
    lef::classify
    select clear
    lef write $out
    if {![file exists $out]} {error "Magic wrote no $out"}
} message]} {
    puts stderr "lef: $message"
    file delete $out
    quit -noprompt
}
puts "lef: wrote $out"
quit -noprompt

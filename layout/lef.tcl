# LEF abstracts of the blocks

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root corbleed lib netlist.tcl]
source [file join $root corbleed lib blocks.tcl]
source [file join $root corbleed lib blocks lobuf.tcl]
source [file join $root corbleed lib blocks padriver.tcl]
source [file join $root corbleed lib blocks mixer_hv.tcl]

namespace eval lef {
    # Magic's class and use of each port of each block
    variable ports {
        mixer {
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
        lobuf {
            VDD   {bidirectional power}
            VSS   {bidirectional ground}
            LOIN  {input signal}
            LOP   {output signal}
            LON   {output signal}
            IBIAS {input signal}
        }
        padriver {
            VDD   {bidirectional power}
            VSS   {bidirectional ground}
            INP   {input signal}
            INN   {input signal}
            OUT   {output signal}
            IBIAS {input signal}
        }
        mixer_hv {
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

    # Ports of each block's netlist, and the folder of its built cells
    variable netlists [dict create mixer $netlist::ports lobuf $lobuf::ports padriver $padriver::ports mixer_hv $mixer_hv::ports]
    variable folders {mixer {} lobuf lobuf padriver padriver mixer_hv mixer_hv}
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

# Give every port of a block its class and use, and check that Magic took them
proc lef::classify {cell} {
    variable ports
    variable netlists
    set table [dict get $ports $cell]
    set names [layout_ports]
    if {[lsort $names] ne [lsort [dict keys $table]]} {
        error "the layout's ports are {$names}, the table's {[dict keys $table]}"
    }
    set wanted [dict get $netlists $cell]
    if {[lsort $names] ne [lsort $wanted]} {
        error "the layout's ports are {$names}, the netlist's {$wanted}"
    }
    dict for {name kind} $table {
        lassign $kind class use
        port $name class $class
        port $name use $use
        if {[port $name class] ne $class || [port $name use] ne $use} {
            error "port $name reads back as [port $name class] [port $name use], not $class $use"
        }
    }
}

set cell [expr {[info exists env(CELL)] ? $env(CELL) : "mixer"}]
set out [file normalize [expr {[info exists env(LEF)] ? $env(LEF) : [file join $root build lef $cell.lef.partial]}]]
file delete $out

if {[catch {
    if {![dict exists $lef::folders $cell]} {
        error "no LEF abstract of cell $cell; the cells are [dict keys $lef::folders]"
    }
    set layout [file join $root build layout {*}[dict get $lef::folders $cell]]
    file mkdir [file dirname $out]
    if {![file exists [file join $layout $cell.mag]]} {
        error "[file join $layout $cell.mag] is missing: run make layout"
    }
    # Load the built cells, which are never saved, so the layout stays as drawn
    cd $layout
    load $cell

    # The port commands act on the cell under the box
    select top cell
    lef::classify $cell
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

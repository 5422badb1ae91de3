#!/usr/bin/env tclsh
# GDS finishing step

namespace eval finish {
    # GDS record types
    variable HEADER 0x00
    variable ENDSTR 0x07
    variable BOUNDARY 0x08
    variable LAYER 0x0D
    variable DATATYPE 0x0E
    variable XY 0x10
    variable ENDEL 0x11
    variable ENDLIB 0x04
    variable BGNLIB 0x01
    variable BGNSTR 0x05

    # Marker and block layers as {layer datatype}
    variable marker {128 0}
    variable block {111 0}
}

# Print an error and stop
proc finish::fail {message} {
    puts stderr "finish_gds: $message"
    exit 1
}

# Split GDS data into records of {type bytes}
proc finish::records {data path} {
    set records {}
    set size [string length $data]
    set at 0
    while {$at < $size} {
        if {$size - $at < 4} {
            fail "$path: truncated record at byte $at"
        }
        binary scan $data @${at}Sucu length type

        # Stop at the zero padding after ENDLIB
        if {$length == 0} break
        if {$length < 4 || $at + $length > $size} {
            fail "$path: bad record of $length bytes at byte $at"
        }
        lappend records [list $type [string range $data $at [expr {$at + $length - 1}]]]
        set at [expr {$at + $length}]
    }
    return [list $records [string range $data $at end]]
}

# Value of a two-byte integer record
proc finish::short {bytes} {
    binary scan $bytes @4S value
    return $value
}

# Copy of a boundary element moved onto another layer
proc finish::moved {element layer datatype} {
    variable LAYER
    variable DATATYPE
    set copy {}
    foreach record $element {
        lassign $record type bytes
        if {$type == $LAYER} {
            set bytes [binary format SccS 6 $LAYER 2 $layer]
        } elseif {$type == $DATATYPE} {
            set bytes [binary format SccS 6 $DATATYPE 2 $datatype]
        }
        lappend copy [list $type $bytes]
    }
    return $copy
}

# Add EXTBlock over every rppd body and fix the dates
#
# Magic writes rppd without EXTBlock (111/0), which the kit's DRC and LVS
# decks and Magic's own GDS reader need to see the resistor, so each
# PolyRes boundary (128/0), which is the body, gets an EXTBlock copy in the
# same structure. Magic also stamps each library and structure with the
# time of writing, so those dates are set to 1970-01-01 to make the file
# the same on every run. Returns the new data and the count of shapes.
proc finish::add {data path} {
    variable HEADER
    variable ENDSTR
    variable BOUNDARY
    variable LAYER
    variable DATATYPE
    variable XY
    variable ENDEL
    variable ENDLIB
    variable BGNLIB
    variable BGNSTR
    variable marker
    variable block

    # Check that the file is a whole GDS file
    lassign [records $data $path] records padding
    if {![llength $records] || [lindex $records 0 0] != $HEADER} {
        fail "$path is not a GDS file: it does not begin with a HEADER record"
    }
    if {[lindex $records end 0] != $ENDLIB} {
        fail "$path ends without ENDLIB: the file is cut short"
    }

    # Copy the records, keeping each PolyRes boundary as it passes
    set out {}
    set element {}
    set inside 0
    set added {}
    set present {}
    set count 0
    foreach record $records {
        lassign $record type bytes
        if {$type == $BOUNDARY} {
            set inside 1
            set element {}
        }
        if {$inside} {
            lappend element $record
            if {$type == $ENDEL} {
                set inside 0
                set layer {}
                set points {}
                foreach part $element {
                    lassign $part kind value
                    if {$kind == $LAYER} {lappend layer [short $value]}
                    if {$kind == $DATATYPE} {lappend layer [short $value]}
                    if {$kind == $XY} {set points [string range $value 4 end]}
                }
                if {$layer eq $marker} {
                    lappend added [list $points [moved $element {*}$block]]
                }
                if {$layer eq $block} {
                    lappend present $points
                }
                lappend out {*}$element
            }
            continue
        }

        # Fix the creation and modification dates
        if {$type == $BGNLIB || $type == $BGNSTR} {
            set bytes [binary format SccS12 28 $type 2 {70 1 1 0 0 0 70 1 1 0 0 0}]
            set record [list $type $bytes]
        }

        # Close each structure with the new shapes it lacks
        if {$type == $ENDSTR} {
            foreach shape $added {
                lassign $shape points copy
                if {$points ni $present} {
                    lappend out {*}$copy
                    incr count
                }
            }
            set added {}
            set present {}
        }
        lappend out $record
    }

    # Join the records again
    set result {}
    foreach record $out {
        append result [lindex $record 1]
    }
    return [list "$result$padding" $count]
}

# Rewrite one file in place
proc finish::run {path} {
    if {![file exists $path]} {
        fail "can't read $path: there is no such file"
    }
    if {![file isfile $path]} {
        fail "can't read $path: it is not a file"
    }
    if {[catch {open $path rb} handle]} {
        fail "can't read $path: $handle"
    }
    set data [read $handle]
    close $handle
    lassign [add $data $path] result count
    set partial $path.partial
    set handle [open $partial wb]
    puts -nonewline $handle $result
    close $handle
    file rename -force $partial $path
    puts "finish_gds: added $count EXTBlock shapes over rppd bodies in $path"
}

# Finish the file named on the command line
if {[llength $argv] != 1} {
    finish::fail "usage: tclsh finish_gds.tcl FILE.gds"
}
finish::run [lindex $argv 0]

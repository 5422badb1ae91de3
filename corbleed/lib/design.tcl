# Design file reader

namespace eval design {
    namespace export read check

    # Keys of each kind of group
    variable transistor {finger_width length fingers units}
    variable plate {width length}
    variable groups {
        input {transistor sg13_lv_nmos}
        switch {transistor sg13_lv_nmos}
        bias_nmos {transistor sg13_lv_nmos}
        replica {transistor sg13_lv_nmos}
        bleed {transistor sg13_lv_pmos}
        bias_pmos {transistor sg13_lv_pmos}
        match {resistor rppd}
        gate_bias {resistor rppd}
        lo_bias {resistor rppd}
        load {resistor rppd}
        coupling {capacitor cap_cmim}
        vbn_bypass {capacitor cap_cmim}
        vbp_bypass {capacitor cap_cmim}
        vlo_bypass {capacitor cap_cmim}
    }
    variable kits {ihp-sg13g2}

    # Size limits of the kit's devices and generators, in um
    variable limits {
        transistor {finger_width {0.15 10.0} length {0.13 10.0}}
        resistor {width {0.5 100.0} length {0.5 500.0}}
        capacitor {width {2.0 30.0} length {2.0 30.0}}
    }
}

# Read and check a design file
proc design::read {path} {
    if {![file isfile $path]} {
        error "design file $path does not exist"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    # Drop whole-line comments
    set kept {}
    foreach line [split $text \n] {
        if {![string match #* [string trimleft $line]]} {
            lappend kept $line
        }
    }
    set body [join $kept \n]

    if {[catch {dict size $body}]} {
        error "design file $path is not a Tcl dict: check its braces and that every key has a value"
    }
    return [check $body $path]
}

# Check every key and size of a design dict
proc design::check {design {where design}} {
    variable groups
    variable kits
    variable limits
    variable transistor
    variable plate

    foreach key {cell kit} {
        if {![dict exists $design $key]} {
            error "$where: missing key '$key'"
        }
    }
    set cell [dict get $design cell]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "$where: cell name '$cell' is not a SPICE name"
    }

    # Kit must be installed and known
    set kit [dict get $design kit]
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    if {$root eq "" || ![file isdirectory [file join $root $kit]]} {
        error "$where: kit '$kit' is not installed under PDK_ROOT ('$root')"
    }
    if {$kit ni $kits} {
        error "$where: kit '$kit' is installed, but corbleed writes devices of [join $kits {, }] only"
    }

    # Reject keys nobody reads
    foreach key [dict keys $design] {
        if {$key ni {cell kit} && ![dict exists $groups $key]} {
            error "$where: unknown key '$key'"
        }
    }

    dict for {group kind} [dict map {name info} $groups {lindex $info 0}] {
        if {![dict exists $design $group]} {
            error "$where: missing group '$group'"
        }
        set sizes [dict get $design $group]
        if {[catch {dict size $sizes}]} {
            error "$where: group '$group' is not a dict of sizes"
        }
        set wanted [expr {$kind eq "transistor" ? $transistor : $plate}]
        foreach key [dict keys $sizes] {
            if {$key ni $wanted} {
                error "$where: group '$group' has unknown key '$key'"
            }
        }
        foreach key $wanted {
            if {![dict exists $sizes $key]} {
                error "$where: group '$group' is missing key '$key'"
            }
            set value [dict get $sizes $key]
            if {$key in {fingers units}} {
                if {![string is integer -strict $value] || $value < 1} {
                    error "$where: $group $key must be a whole number of 1 or more, not '$value'"
                }
                continue
            }
            if {![string is double -strict $value]} {
                error "$where: $group $key must be a number in um, not '$value'"
            }
            if {$value <= 0} {
                error "$where: $group $key must be positive, not $value"
            }
            lassign [dict get $limits $kind $key] low high
            if {$value < $low || $value > $high} {
                error "$where: $group $key of $value um lies outside the kit's range of $low to $high um"
            }
        }
    }
    return $design
}

# Kind and kit model of a group
proc design::device {group} {
    variable groups
    return [dict get $groups $group]
}

package provide corbleed::design 0.1

# Design files

namespace eval design {
    namespace export inputs sizes

    # Keys of each kind of sized group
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

    # Groups that exist only with bleeding
    variable bleeding {bleed gate_bias coupling}
    variable kits {ihp-sg13g2}

    # Size limits of the kit's devices and generators, in um
    variable limits {
        transistor {finger_width {0.15 10.0} length {0.13 10.0}}
        resistor {width {0.5 100.0} length {0.5 500.0}}
        capacitor {width {2.0 30.0} length {2.0 30.0}}
    }

    # Design inputs: each scalar's unit and lowest and highest value
    variable scalars {
        budget {uA 0 1e6}
        bleed_ratio {"" 0 1}
        lo_drive {V 0 2.4}
        output_load {fF 0 1e6}
    }

    # Keys of each input group, by kind
    variable inputs {
        input {gm_id length fingers}
        bleed {gm_id length fingers}
        switch {gm_id length fingers units}
        match {ohm width}
        gate_bias {ohm width}
        lo_bias {ohm width}
        load {ohm width}
        coupling {width length}
        vbn_bypass {width length}
        vbp_bypass {width length}
        vlo_bypass {width length}
    }
}

# Dict of a design file, whole-line comments dropped
proc design::load {path} {
    if {![file isfile $path]} {
        error "design file $path does not exist"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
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
    return $body
}

# Check the cell name and the kit
proc design::check_cell {design where} {
    variable kits
    foreach key {cell kit} {
        if {![dict exists $design $key]} {
            error "$where: missing key '$key'"
        }
    }
    set cell [dict get $design cell]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "$where: cell name '$cell' is not a SPICE name"
    }
    set kit [dict get $design kit]
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    if {$root eq "" || ![file isdirectory [file join $root $kit]]} {
        error "$where: kit '$kit' is not installed under PDK_ROOT ('$root')"
    }
    if {$kit ni $kits} {
        error "$where: kit '$kit' is installed, but corbleed writes devices of [join $kits {, }] only"
    }
}

# Check a number against a range, ends excluded unless named
proc design::number {value what low high {unit ""} {closed {}}} {
    if {![string is double -strict $value]} {
        error "$what must be a number[expr {$unit eq "" ? "" : " in $unit"}], not '$value'"
    }
    set suffix [expr {$unit eq "" ? "" : " $unit"}]
    if {$value < $low || ($value == $low && "low" ni $closed)} {
        error "$what of $value$suffix must be [expr {"low" in $closed ? "at least" : "above"}] $low$suffix"
    }
    if {$value > $high || ($value == $high && "high" ni $closed)} {
        error "$what of $value$suffix must be [expr {"high" in $closed ? "at most" : "below"}] $high$suffix"
    }
}

# Check a whole number of 1 or more
proc design::count {value what} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what must be a whole number of 1 or more, not '$value'"
    }
}

# Read a design input file and check it as its cell's block requires
proc design::inputs {path} {
    set design [load $path]
    check_cell $design $path
    blocks::of [dict get $design cell] $path
    blocks::call [dict get $design cell] inputs $design $path
    return $design
}

# Check every design input
proc design::check_inputs {design {where design}} {
    variable scalars
    variable inputs
    variable limits
    check_cell $design $where

    foreach key [dict keys $design] {
        if {$key ni {cell kit reuse} && ![dict exists $scalars $key] && ![dict exists $inputs $key]} {
            error "$where: unknown key '$key'"
        }
    }

    # Scalars
    dict for {key range} $scalars {
        if {![dict exists $design $key]} {
            error "$where: missing key '$key'"
        }
        lassign $range unit low high
        set value [dict get $design $key]
        if {$key eq "bleed_ratio"} {
            if {[string is double -strict $value] && $value > 1} {
                error "$where: bleed_ratio of $value lies above 100 %"
            }
            number $value "$where: bleed_ratio" 0 1 "" low
            continue
        }
        number $value "$where: $key" $low $high $unit
    }
    if {![dict exists $design reuse]} {
        error "$where: missing key 'reuse'"
    }
    if {[dict get $design reuse] ni {on off}} {
        error "$where: reuse must be on or off, not '[dict get $design reuse]'"
    }

    # Groups
    dict for {group keys} $inputs {
        if {![dict exists $design $group]} {
            error "$where: missing group '$group'"
        }
        set values [dict get $design $group]
        if {[catch {dict size $values}]} {
            error "$where: group '$group' is not a dict"
        }
        foreach key [dict keys $values] {
            if {$key ni $keys} {
                error "$where: group '$group' has unknown key '$key'"
            }
        }
        lassign [device $group] kind
        foreach key $keys {
            if {![dict exists $values $key]} {
                error "$where: group '$group' is missing key '$key'"
            }
            set value [dict get $values $key]
            switch -- $key {
                fingers - units {count $value "$where: $group $key"}
                gm_id {number $value "$where: $group gm_id" 0 40 1/V}
                ohm {number $value "$where: $group ohm" 0 1e7 ohm}
                default {
                    lassign [dict get $limits $kind $key] low high
                    number $value "$where: $group $key" $low $high um {low high}
                }
            }
        }
    }
}

# Read and check a sized design file
proc design::sizes {path} {
    set design [load $path]
    return [check $design $path]
}

# Check every key and size of a sized design
proc design::check {design {where design}} {
    variable groups
    variable bleeding
    variable limits
    variable transistor
    variable plate
    check_cell $design $where

    # Reject keys nobody reads
    foreach key [dict keys $design] {
        if {$key ni {cell kit reuse} && ![dict exists $groups $key]} {
            error "$where: unknown key '$key'"
        }
    }
    if {![dict exists $design reuse] || [dict get $design reuse] ni {on off}} {
        error "$where: reuse must be on or off"
    }

    # Bleed devices come and go together
    set present [lmap group $bleeding {dict exists $design $group}]
    if {[lsort -unique $present] ni {0 1}} {
        error "$where: groups [join $bleeding {, }] must be all present or all absent"
    }

    dict for {group kind} [dict map {name info} $groups {lindex $info 0}] {
        if {![dict exists $design $group]} {
            if {$group in $bleeding} {
                continue
            }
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
                count $value "$where: $group $key"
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

# Whether a sized design has its bleed devices
proc design::bleeds {design} {
    return [dict exists $design bleed]
}

package provide corbleed::design 0.1

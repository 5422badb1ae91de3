# Check of the device tables against separate ngspice runs

namespace eval tablecheck {
    # Tolerances as fractions: probe points, cross-checks and mismatch
    variable tolerance {
        gm/ID 0.03
        ID/W 0.05
        fT 0.15
        Cgg/W 0.03
        Cgd/W 0.03
        Cdd/W 0.03
        Cdg/W 0.03
        gds/W 0.03
        VTH 0.03
        AVT 0.30
        {fT row} 0.01
    }

    # Frequency of the admittance runs, in Hz
    variable frequency 1e8

    # Frequency of the drain conductance, in Hz. Read gds well below the
    # capacitance runs, because at 100 MHz the real part of the drain
    # admittance also holds the drain-bulk capacitance through PSP's bulk
    # resistances, which grows with the square of frequency (twice the
    # conductance of a 10 um by 2 um sg13_hv_pmos at 300 MHz).
    variable conductance_frequency 1e6
}

# Relative error of a table value against a simulated one
proc tablecheck::error_of {table simulated} {
    if {![string is double -strict $table] || ![string is double -strict $simulated]} {
        error "a value to compare is not a number: table '$table', simulated '$simulated'"
    }
    if {$simulated == 0} {
        error "the simulated value is zero, so no relative error exists"
    }
    return [expr {($table - $simulated) / double($simulated)}]
}

# Pass when the error lies within the figure's tolerance
proc tablecheck::within {figure error} {
    variable tolerance
    if {![dict exists $tolerance $figure]} {
        error "no tolerance for $figure"
    }
    return [expr {abs($error) <= [dict get $tolerance $figure] + 1e-12}]
}

# Result with the greatest error, from a list of dicts with an error key
proc tablecheck::worst {results} {
    if {![llength $results]} {
        error "no results to pick the worst from"
    }
    set worst [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {abs([dict get $result error]) > abs([dict get $worst error])} {
            set worst $result
        }
    }
    return $worst
}

# Read the probe and cross-check points
proc tablecheck::points {path} {
    if {![file isfile $path]} {
        error "probe file $path is missing"
    }
    set handle [open $path]
    set kept {}
    foreach line [split [read $handle] \n] {
        if {![string match #* [string trimleft $line]]} {
            lappend kept $line
        }
    }
    close $handle
    set points [join $kept \n]
    if {[catch {llength $points}]} {
        error "probe file $path is not a Tcl list"
    }
    set keys(probe) {name kind device corner length vds gmid finger_width fingers}
    set keys(cross) {name kind device corner finger_width length vds vgs}
    foreach point $points {
        if {[catch {dict size $point}] || ![dict exists $point kind] || [dict get $point kind] ni {probe cross}} {
            error "probe file $path: '$point' is not a dict of kind probe or cross"
        }
        foreach key $keys([dict get $point kind]) {
            if {![dict exists $point $key]} {
                error "probe file $path: point '[dict get $point kind] [expr {[dict exists $point name] ? [dict get $point name] : ""}]' has no $key"
            }
        }
    }
    return $points
}

# Listed misses as a dict from point and figure to the listed error in
# percent and its reason. Each line holds a point of the probe file, a
# figure, the error in percent and the reason. A listed point that passes
# fails the check, so that the list never outlives its misses.
proc tablecheck::listed_misses {path points} {
    variable tolerance
    if {![file isfile $path]} {
        error "list of table misses $path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    # Check each line against the probe file and the figures
    set names [lmap point $points {dict get $point name}]
    set listed {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)$} $line -> name figure error reason]
                || ![string is double -strict $error]} {
            error "list of table misses $path, line $number: '$line' is not a point, a figure, an error in percent and a reason"
        }
        if {$name ni $names} {
            error "list of table misses $path, line $number: $name is no point of the probe file"
        }
        if {![dict exists $tolerance $figure]} {
            error "list of table misses $path, line $number: $figure is no figure of check-tables"
        }
        if {[within $figure [expr {$error / 100.0}]]} {
            error "list of table misses $path, line $number: $error % lies within the tolerance of $figure, so it is no miss"
        }
        if {[dict exists $listed [list $name $figure]]} {
            error "list of table misses $path, line $number: $figure at $name is listed twice"
        }
        dict set listed [list $name $figure] [dict create error $error reason [string trim $reason]]
    }
    return $listed
}

# Whether a failed result is its listed miss: listed, and within half a
# percentage point of its listed error, so that a miss that moves is a new one
proc tablecheck::is_listed {listed result} {
    set key [list [dict get $result point] [dict get $result figure]]
    if {![dict exists $listed $key]} {
        return 0
    }
    return [expr {abs(100 * [dict get $result error] - [dict get $listed $key error]) <= 0.5}]
}

# One figure compared, as a result dict
proc tablecheck::compare {point figure table simulated} {
    set error [error_of $table $simulated]
    return [dict create point $point figure $figure table $table simulated $simulated \
                error $error pass [within $figure $error]]
}

# Probe point: interpolate, then simulate the interpolated bias on another width.
# Returns the results of gm/ID and ID/W.
proc tablecheck::probe {tables run point} {
    dict with point {}
    set settings [kit::device $device]
    set instance [dict get $settings instance]
    set sign [dict get $settings polarity]
    set looked [tables::lookup $tables $device $corner $finger_width $length $vds $gmid]
    set vgs [dict get $looked VGS]
    set width [expr {$finger_width * $fingers}]
    set text [join [list "* corbleed probe $name" [kit::header $corner] \
        "VD d 0 [format %.9g [expr {$sign * $vds}]]" "VG g 0 [format %.9g [expr {$sign * $vgs}]]" \
        "XM1 d g 0 0 $device w=${width}u l=${length}u ng=$fingers" \
        ".control" "op" "let id = abs(@n.xm1.$instance\[ids\])" "let gm = abs(@n.xm1.$instance\[gm\])" \
        "print id gm" ".endc" ".end"] \n]
    set values [kit::expect [kit::printed [kit::run [file join $run probe.$name] probe $text]] {id gm} "probe $name"]
    set id [dict get $values id]
    set gm [dict get $values gm]
    set results {}
    foreach {figure simulated} [list gm/ID [expr {$gm / $id}] ID/W [expr {1e6 * $id / $width}]] {
        lappend results [dict merge [compare $name $figure [dict get $looked $figure] $simulated] \
                             [dict create vgs $vgs fingers $fingers]]
    }
    return $results
}

# Cross-check: every other column at a grid point against AC and operating-point runs
proc tablecheck::cross {tables run point} {
    variable frequency
    variable conductance_frequency
    dict with point {}
    set settings [kit::device $device]
    set instance [dict get $settings instance]
    set sign [dict get $settings polarity]
    set width [expr {$::tables::fingers * $finger_width}]
    set row [tables::row $tables $device $corner $finger_width $length $vds $vgs]
    set drain [expr {$sign * $vds}]
    set gate [expr {$sign * $vgs}]
    set size "w=${width}u l=${length}u ng=$::tables::fingers"
    set omega "(2*pi*$frequency)"
    set text [join [list "* corbleed cross-check $name" [kit::header $corner] \
        "* Current gain: AC current into the gate, bias through a large inductor" \
        "VD1 d1 0 DC $drain" "VG1 b1 0 DC $gate" "LG1 b1 g1 1G" "IG1 0 g1 DC 0 AC 1" \
        "XM1 d1 g1 0 0 $device $size" \
        "* Admittances: gate and drain driven by AC voltages" \
        "VD2 d2 0 DC $drain AC 0" "VG2 g2 0 DC $gate AC 1" \
        "XM2 d2 g2 0 0 $device $size" \
        ".control" "op" "let vth = abs(@n.xm2.$instance\[vth\])" "print vth" \
        "ac dec 200 1e6 1e12" "let h21 = mag(i(vd1))" "meas ac ft when h21=1" \
        "ac lin 1 $frequency $frequency" "let cgg = imag(-i(vg2))/$omega" "let cdg = -imag(-i(vd2))/$omega" "print cgg cdg" \
        "alter VG2 ac = 0" "alter VD2 ac = 1" "ac lin 1 $frequency $frequency" \
        "let cdd = imag(-i(vd2))/$omega" "let cgd = -imag(-i(vg2))/$omega" "print cdd cgd" \
        "ac lin 1 $conductance_frequency $conductance_frequency" "let gds = real(-i(vd2))" \
        "print gds" ".endc" ".end"] \n]
    set values [kit::expect [kit::printed [kit::run [file join $run cross.$name] cross $text]] \
                    {vth ft cgg cdg cdd gds cgd} "cross-check $name"]
    set results {}
    foreach {figure simulated} [list \
            fT [expr {[dict get $values ft] / 1e9}] \
            Cgg/W [expr {1e15 * [dict get $values cgg] / $width}] \
            Cgd/W [expr {1e15 * [dict get $values cgd] / $width}] \
            Cdd/W [expr {1e15 * [dict get $values cdd] / $width}] \
            Cdg/W [expr {1e15 * [dict get $values cdg] / $width}] \
            gds/W [expr {1e6 * [dict get $values gds] / $width}] \
            VTH [dict get $values vth]] {
        lappend results [dict merge [compare $name $figure [dict get $row $figure] $simulated] \
                             [dict create vgs $vgs fingers $::tables::fingers]]
    }
    return $results
}

# Mismatch coefficients of the summary against the kit's own
proc tablecheck::mismatch {tables} {
    set squares {}
    foreach row [tables::mismatch_rows $tables] {
        lassign $row device w l area pairs spread avt kit
        dict lappend squares $device [expr {$avt ** 2}]
        dict set kits $device $kit
    }
    set results {}
    dict for {device values} $squares {
        set pooled [expr {sqrt([tcl::mathop::+ {*}$values] / double([llength $values]))}]
        lappend results [compare $device AVT $pooled [dict get $kits $device]]
    }
    return $results
}

# fT of every row of a table against gm/ID x ID/W / (2 pi Cgg/W), as a
# result of the row with the greatest error. The units give GHz directly.
proc tablecheck::consistency {name table} {
    set worst {}
    set largest -1
    set count 0
    dict for {key rows} [dict get $table curves] {
        foreach row $rows {
            lassign $row width length drain gate current efficiency ft conductance capacitance
            set formula [expr {$efficiency * $current / (2 * acos(-1) * $capacitance)}]
            if {$formula == 0} {
                error "row at Wf $width um, L $length um, VDS $drain V, VGS $gate V gives an fT of zero from its gm/ID, ID/W and Cgg/W"
            }
            set error [expr {abs($ft / $formula - 1)}]
            if {$error > $largest} {
                set largest $error
                set worst [list $ft $formula $width $length $drain $gate]
            }
            incr count
        }
    }
    if {!$count} {
        error "the table holds no rows"
    }
    lassign $worst ft formula width length drain gate
    return [dict merge [compare $name {fT row} $ft $formula] \
                [dict create rows $count against "from its row" row [list $width $length $drain $gate]]]
}

# Whole check: tables, their rows, probes, cross-checks and mismatch.
# A list of DEVICE.CORNER names limits it to those tables and leaves the
# mismatch summary out. A miss in the list of table misses at its listed
# error is printed as a listed miss and not counted. Returns the number of
# misses.
proc tablecheck::run {tables points_path misses_path {only {}}} {
    set misses 0
    set run [file join $tables check]
    file mkdir $run

    # Every table present and whole
    set names [tables::names $only]
    puts "check-tables: tables in $tables[expr {[llength $only] ? ", only [join $names {, }]" : ""}]"
    set usable {}
    set found {}
    set rows {}
    foreach name $names {
        lassign [split $name .] device corner
        set path [tables::path $tables $device $corner]
        if {[catch {tables::read $path} table]} {
            puts "MISS table $name: $table"
            incr misses
            continue
        }
        lappend usable $name
        set count [tcl::mathop::+ {*}[lmap curve [dict values [dict get $table curves]] {llength $curve}]]
        puts [format "  %-26s %6d rows, %d finger widths, %d lengths, %d VDS values" [file tail $path] $count \
                  [llength [dict get $table widths]] [llength [dict get $table lengths]] [llength [dict get $table vds]]]
        if {[catch {consistency $name $table} result]} {
            puts "MISS fT row at $name: $result"
            incr misses
            continue
        }
        lappend rows $result
    }

    # Every row's fT against its own gm/ID, ID/W and Cgg/W
    puts "check-tables: fT of every row against gm/ID x ID/W / (2 pi Cgg/W) (within 1 %)"
    foreach result $rows {
        lappend found $result
        lassign [dict get $result row] width length drain gate
        puts [format "  %-26s %6d rows, worst %+.4f%% at Wf %g um, L %g um, VDS %g V, VGS %g V" [dict get $result point] \
                  [dict get $result rows] [expr {100 * [dict get $result error]}] $width $length $drain $gate]
    }

    set all [points $points_path]
    set listed [listed_misses $misses_path $all]
    set points [lmap point $all {
        expr {"[dict get $point device].[dict get $point corner]" in $names ? $point : [continue]}
    }]

    # Probe points, then cross-checks
    set headings {
        probe {probe points on a device of their own width and finger count (gm/ID within 3 %, ID/W within 5 %)}
        cross {cross-checks at grid points of the sweep (fT where the AC current gain falls to one, within 15 %;
  capacitances from the admittances at 100 MHz, gds at 1 MHz, VTH from an operating point, within 3 %)}
    }
    set misnames {probe "gm/ID at probe" cross "cross-check"}
    foreach kind {probe cross} {
        puts "check-tables: [dict get $headings $kind]"
        puts [format "  %-12s %-13s %-8s %6s %6s %6s %3s %8s %-6s %10s %10s %8s" \
                  point device corner Wf(um) L(um) VDS(V) ng VGS(V) figure table simulated error]
        foreach point $points {
            if {[dict get $point kind] ne $kind} {
                continue
            }
            dict with point {}
            if {"$device.$corner" ni $usable} {
                puts "MISS [dict get $misnames $kind] $name: the table of $device at $corner is missing or unreadable"
                incr misses
                continue
            }
            if {[catch {$kind $tables $run $point} results]} {
                puts "MISS [dict get $misnames $kind] $name: $results"
                incr misses
                continue
            }
            foreach result $results {
                lappend found $result
                puts [format "  %-12s %-13s %-8s %6g %6g %6g %3d %8.4f %-6s %10.4g %10.4g %+7.2f%%" \
                          $name $device $corner $finger_width $length $vds [dict get $result fingers] \
                          [dict get $result vgs] [dict get $result figure] [dict get $result table] \
                          [dict get $result simulated] [expr {100 * [dict get $result error]}]]
            }
        }
    }

    # Mismatch coefficients, unless the check is limited to some tables
    if {[llength $only]} {
        puts "check-tables: the mismatch summary is not checked, because the check is limited to [join $names {, }]"
        set results {}
    } else {
        puts "check-tables: threshold mismatch per device, pooled over both gate areas, against the kit's parameter (within 30 %)"
        if {[catch {mismatch $tables} results]} {
            puts "MISS mismatch: $results"
            incr misses
            set results {}
        }
    }
    foreach result $results {
        lappend found $result
        puts [format "  %-13s AVT %.3g mV um, kit %.3g mV um, %+.1f%%" [dict get $result point] \
                  [dict get $result table] [dict get $result simulated] [expr {100 * [dict get $result error]}]]
    }

    # Misses, listed ones apart, then the worst of each figure
    foreach result $found {
        set key [list [dict get $result point] [dict get $result figure]]
        if {[dict get $result pass]} {
            if {[dict exists $listed $key]} {
                puts [format "MISS listed miss %s at %s passes, error %+.2f%% against its listed %+.2f%%, so the list is stale" \
                          [dict get $result figure] [dict get $result point] [expr {100 * [dict get $result error]}] \
                          [dict get $listed $key error]]
                incr misses
            }
            continue
        }
        set against [expr {[dict exists $result against] ? [dict get $result against] : "simulated"}]
        set line [format "%s at %s: table %.4g, %s %.4g, error %+.2f%%" [dict get $result figure] \
                      [dict get $result point] [dict get $result table] $against [dict get $result simulated] \
                      [expr {100 * [dict get $result error]}]]
        if {[is_listed $listed $result]} {
            puts "listed miss $line, [dict get $listed $key reason]"
        } elseif {[dict exists $listed $key]} {
            puts [format "MISS %s, listed as a miss of %+.2f%%, which it no longer is" $line [dict get $listed $key error]]
            incr misses
        } else {
            puts "MISS $line"
            incr misses
        }
    }
    set figures [lsort -unique [lmap result $found {dict get $result figure}]]
    foreach figure $figures {
        set worst [worst [lmap result $found {
            if {[dict get $result figure] ne $figure} continue
            set result
        }]]
        puts [format "check-tables: worst %s error %+.2f%% at %s" $figure [expr {100 * [dict get $worst error]}] [dict get $worst point]]
    }
    if {![llength $points]} {
        puts "MISS probe file $points_path holds no point[expr {[llength $only] ? " of the tables checked" : ""}]"
        incr misses
    }
    return $misses
}

package provide corbleed::check_tables 0.1

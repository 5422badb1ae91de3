# Datasheets of the blocks

namespace eval datasheet {
    # Benches whose figures exist only on the layout, with the reason
    variable layout_only {
        mixer "a figure of the drawn layout"
        lobuf "a figure of the drawn layout"
        padriver "a figure of the drawn layout"
        mixer_hv "a figure of the drawn layout"
        symmetry "it reads the extracted capacitors"
        ring "it reads the layout geometry"
    }

    # Ports of the mixers in the subcircuit's order, with the supply of each
    variable ports {
        VDD inout "SUPPLY"
        VSS inout "ground and substrate"
        IFP in "IF input, 350 MHz, differential with IFN, matched to 200 ohm, biased inside, AC coupled with at least 100 pF"
        IFN in "IF input, the other side"
        LOP in "LO input, 2.1 GHz, 0.6 V peak differential with LON, biased inside, AC coupled"
        LON in "LO input, the other side"
        RFP out "RF output, 2.45 GHz, differential with RFN, resistive loads to VDD"
        RFN out "RF output, the other side"
        IBIAS in "10 uA reference current into the block"
    }

    # Title, description, supply, conditions, runs, command, row of the LO
    # feedthrough plot and the rows that the whole run may take from a
    # schematic, with the reason, of each block
    variable blocks {
        mixer {
            title "Mixer datasheet"
            about "The block is a double-balanced Gilbert up-conversion mixer with PMOS current-reuse bleeding, on IHP SG13G2, for a 2.45 GHz transmitter that runs from a coin cell. A 350 MHz IF and a 2.1 GHz LO give the RF at 2.45 GHz. Grounded-source NMOS transconductors take the IF, PMOS bleed devices coupled to the IF pins carry part of their current and add their own transconductance, a cross-coupled quad switches the current, and rppd resistors load the outputs. The figures below are those of the testbenches in benches/mixer/, run by signoff on the schematic and on the RC-extracted layout."
            supply "1.2 V supply"
            conditions "Every row holds at each of the CORNERS corners below. The benches drive the IF at -30 dBm from 200 ohm differential through 100 pF per pin, the LO at 0.6 V peak differential through 10 pF per pin, and load each output with 50 fF. The reference is 10 uA."
            runs "the whole sign-off run in build/signoff/mixer and the schematic run in build/signoff/schematic"
            generator "corbleed datasheet (make datasheet)"
            loft lo_feedthrough_corners
            partial {}
        }
        mixer_hv {
            title "Cascoded hv mixer datasheet"
            about "The block is the mixer's circuit built from sg13_hv devices on IHP SG13G2, with a common-gate cascode between each transconductor drain and the switching quad, and runs straight from a lithium coin cell. A 350 MHz IF and a 2.1 GHz LO give the RF at 2.45 GHz. Grounded-source NMOS transconductors take the IF, PMOS bleed devices coupled to the IF pins carry part of their current and add their own transconductance, the cascodes pass the current to a cross-coupled quad, and rppd resistors load the outputs. The figures below are those of the testbenches in benches/mixer_hv/, run by signoff on the schematic and on the RC-extracted layout, with the LO buffer driving the LO pins in the chain row."
            supply "2.0 to 3.3 V supply"
            conditions "Every row is specified at each of the CORNERS corners below, and the margin column shows where it is met. The benches drive the IF at -30 dBm from 200 ohm differential through 100 pF per pin, the LO at 0.6 V peak differential through 10 pF per pin, and load each output with 50 fF. In the chain row the LO buffer drives the LO pins from LOIN at -10 dBm, at its own supply (1.08, 1.2 or 1.32 V with the corner). The reference is 10 uA."
            runs "the whole sign-off run in build/signoff/mixer_hv and the schematic run in build/signoff/mixer_hv-schematic"
            generator "corbleed datasheet -c mixer_hv (make datasheet)"
            loft lo_feedthrough
            partial {
                chain_conversion_gain "on the extracted hv mixer with the LO buffer's schematic, because the buffer has no layout yet"
            }
        }
    }

    # Generator, runs, title, description, ports in the subcircuit's order,
    # conditions and the meaning of the typical value of each block whose
    # datasheet has no plots
    variable sheets {
        lobuf {
            generator "corbleed datasheet -c lobuf (make datasheet)"
            runs "the whole sign-off run in build/signoff/lobuf and the schematic run in build/signoff/lobuf-schematic"
            title "LO buffer datasheet"
            about "The block turns a single-ended 2.1 GHz LO into the differential LO that drives the mixer's LO pins, on IHP SG13G2. Three NMOS differential pairs with rppd loads are coupled through cap_cmim capacitors, the first of them converting to differential, and cap_cmim capacitors inside the block couple the third to LOP and LON. The figures below are those of the testbenches in benches/lobuf/, run by signoff with the mixer as the load, on the schematics and on the RC-extracted layouts of both blocks."
            ports {
                VDD inout "1.2 V supply"
                VSS inout "ground and substrate"
                LOIN in "LO input, 2.1 GHz, single-ended, terminated in 50 ohm inside the block"
                LOP out "LO output to the mixer's LOP, AC coupled inside the block"
                LON out "LO output to the mixer's LON, the other side"
                IBIAS in "10 uA reference current into the block"
            }
            conditions "Every row holds at each of the 17 corners below. The benches drive LOIN at -10 dBm available from 50 ohm, feed the mixer from its own supply and reference, terminate its IF pins and load each RF output with 50 fF. The reference is 10 uA."
            typical "The typical value is the one at tt, or the median of the 40 mismatch samples at tt. The worst is the greatest under a maximum and the least above a minimum, over every corner and sample. The margin is that of the worst on the extracted layout, positive when the row is met."
        }
        padriver {
            generator "corbleed datasheet -c padriver (make datasheet)"
            runs "the whole sign-off run in build/signoff/padriver and the schematic run in build/signoff/padriver-schematic"
            title "PA driver datasheet"
            about "The block turns the mixer's differential 2.45 GHz output into a single-ended 50 ohm output, on IHP SG13G2. An NMOS differential pair with rppd loads takes the inputs through cap_cmim capacitors and drives a common-drain common-source balun through two more, and a cap_cmim capacitor inside the block couples the balun to OUT. The figures below are those of the testbenches in benches/padriver/, run by signoff with the mixer as the source in the chain bench, on the schematics and on the RC-extracted layouts of both blocks."
            ports {
                VDD inout "1.2 V supply"
                VSS inout "ground and substrate"
                INP in "RF input from the mixer's RFP, AC coupled inside the block"
                INN in "RF input from the mixer's RFN, the other side"
                OUT out "RF output, single-ended, for 50 ohm, AC coupled inside the block"
                IBIAS in "10 uA reference current into the block"
            }
            conditions "Every row holds at each of the 17 corners below. The dc, zin, s22 and p1db benches drive the inputs from ideal sources and load OUT with 50 ohm. The chain bench feeds the mixer -30 dBm of IF at 350 MHz from 200 ohm differential and 0.6 V peak differential of LO at 2.1 GHz, and gives the mixer and the driver a supply and a reference each. The reference is 10 uA."
            typical "The typical value is the one at tt. The worst is the greatest under a maximum and the least above a minimum, over every corner. The margin is that of the worst on the extracted layout, positive when the row is met."
        }
    }
}

# Corners of a specification file: name to {process vdd temp}
proc datasheet::corners {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach entry [crossings::entries $text corner {name process vdd temp}] {
        dict for {key value} $entry {
            if {$value eq ""} {
                error "$path holds a \[\[corner\]\] without $key"
            }
        }
        dict set result [dict get $entry name] [dict remove $entry name]
    }
    if {![dict size $result]} {
        error "$path holds no \[\[corner\]\]"
    }
    return $result
}

# Typical and worst of one row in a run's values
#
# The typical value is the one at tt, the median of the mismatch samples at
# tt, or the only value of a row that the layout gives once. The worst is
# the greatest under a maximum and the least above a minimum; a row without
# a limit gives its range instead.
proc datasheet::summary {values row limits} {
    set entries {}
    dict for {key value} $values {
        if {[lindex $key 0] eq $row} {
            lappend entries [lindex $key 1] $value
        }
    }
    if {![llength $entries]} {
        return {}
    }
    if {[dict exists $entries tt]} {
        set typical [dict get $entries tt]
    } elseif {[llength $entries] == 2} {
        set typical [lindex $entries 1]
    } else {
        set samples [dict values [dict filter $entries key {tt sample *}]]
        if {![llength $samples]} {
            error "the run holds no value of $row at tt"
        }
        set typical [crossings::median $samples]
    }

    # Order the places by value, least first
    set places [lsort -real -stride 2 -index 1 $entries]
    set least [lrange $places 0 1]
    set greatest [lrange $places end-1 end]
    if {[llength $places] > 2 && [lindex $least 1] == [lindex $greatest 1]} {
        lset least 0 "every corner"
        lset greatest 0 "every corner"
    }
    set result [dict create typical $typical least $least greatest $greatest count [expr {[llength $entries] / 2}]]
    if {[dict get $limits max] ne ""} {
        dict set result worst $greatest
        dict set result margin [expr {[dict get $limits max] - [lindex $greatest 1]}]
    } elseif {[dict get $limits min] ne ""} {
        dict set result worst $least
        dict set result margin [expr {[lindex $least 1] - [dict get $limits min]}]
    }
    return $result
}

# Number with four significant digits, without an exponent from 1e4 to 1e6
proc datasheet::number {value} {
    if {abs($value) >= 1e4 && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

# Limit of a row in words
proc datasheet::limit_text {limits} {
    set parts {}
    if {[dict get $limits min] ne ""} {
        lappend parts "at least [dict get $limits min]"
    }
    if {[dict get $limits max] ne ""} {
        lappend parts "at most [dict get $limits max]"
    }
    if {![llength $parts]} {
        return "none (stretch)"
    }
    return [join $parts ", "]
}

# Worst value of a summary in words, with its place
proc datasheet::worst_text {summary} {
    if {![dict size $summary]} {
        return ""
    }
    if {[dict exists $summary worst]} {
        lassign [dict get $summary worst] where value
        return "[number $value] ($where)"
    }
    lassign [dict get $summary least] low_where low
    lassign [dict get $summary greatest] high_where high
    if {[dict get $summary count] == 1} {
        return "[number $low] ($low_where)"
    }
    return "[number $low] to [number $high]"
}

# Table of every row before and after extraction
proc datasheet::figures_table {limits schematic layout {partial {}}} {
    variable layout_only
    set lines [list "| Row | Limit | Unit | Typical, schematic | Worst, schematic | Typical, extracted | Worst, extracted | Margin of the worst, extracted |" \
                   "|---|---|---|---|---|---|---|---|"]
    dict for {row entry} $limits {
        set bench [lindex [split [dict get $entry figure] .] 0]
        set after [summary $layout $row $entry]
        if {![dict size $after]} {
            error "the whole sign-off run holds no value of $row"
        }
        set before [summary $schematic $row $entry]
        if {[dict exists $layout_only $bench]} {
            set typical_before "not on the schematic, [dict get $layout_only $bench]"
            set worst_before ""
        } elseif {![dict size $before]} {
            error "the schematic run holds no value of $row"
        } else {
            set typical_before [number [dict get $before typical]]
            set worst_before [worst_text $before]
        }
        set margin "no limit"
        if {[dict exists $after margin]} {
            set margin [number [dict get $after margin]]
        }
        set about [string map {| \\|} [dict get $entry about]]
        if {[dict exists $partial $row]} {
            append about " (extracted column [dict get $partial $row])"
        }
        lappend lines "| $row: $about | [limit_text $entry] | [dict get $entry unit] | $typical_before | $worst_before\
            | [number [dict get $after typical]] | [worst_text $after] | $margin |"
    }
    return [join $lines \n]
}

# Gain against IF level from a p1db run's log
proc datasheet::levels {path} {
    set text [noise::contents $path]
    set points [regexp -all -inline -line {^level (\S+) dBm, gain (\S+) dB$} $text]
    if {![llength $points]} {
        error "$path holds no line 'level ... dBm, gain ... dB'"
    }
    set result {}
    foreach {line level gain} $points {
        if {![string is double -strict $level] || ![string is double -strict $gain]} {
            error "$path: '$line' holds no numbers"
        }
        lappend result $level $gain
    }
    return $result
}

# Corner of the greatest mismatch sample of a row
proc datasheet::worst_corner {values row} {
    set best ""
    dict for {key value} $values {
        if {[lindex $key 0] eq $row && [regexp {^(\S+) sample \d+$} [lindex $key 1] -> corner]
                && ($best eq "" || $value > [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    if {$best eq ""} {
        error "the run holds no sample of $row"
    }
    return [lindex $best 0]
}

# Mismatch samples of a row at one corner, by sample number
proc datasheet::samples_at {values row corner} {
    set samples {}
    dict for {key value} $values {
        if {[lindex $key 0] eq $row && [regexp "^$corner sample (\\d+)\$" [lindex $key 1] -> index]} {
            lappend samples $index $value
        }
    }
    return [lsort -integer -stride 2 -index 0 $samples]
}

# Values of a row at every corner, in the corners' order
proc datasheet::over_corners {values row corners} {
    set result {}
    foreach corner [dict keys $corners] {
        if {![dict exists $values [list $row $corner]]} {
            error "the run holds no value of $row at $corner"
        }
        lappend result $corner [dict get $values [list $row $corner]]
    }
    return $result
}

# Draw the three plots into a folder
proc datasheet::plots {folder work schematic_dir layout_dir schematic layout corners limit {loft lo_feedthrough_corners}} {
    file mkdir $folder $work
    set written {}

    # Gain against IF level at tt
    set base [file join $work gain_level]
    set png [file join $folder gain_level.png]
    set handle [open $base.dat w]
    foreach run [list $schematic_dir $layout_dir] {
        foreach {level gain} [levels [file join $run p1db tt run.log]] {
            puts $handle "$level $gain"
        }
        puts $handle "\n"
    }
    close $handle
    lappend written [charts::plot $base [join [list "set terminal pngcairo size 800,500 font ',10'" \
        "set output '$png'" "set termoption noenhanced" "set grid" \
        "set title 'Conversion gain against IF level at tt (p1db bench)'" \
        "set xlabel 'IF level (dBm, from 200 ohm differential)'" "set ylabel 'gain (dB)'" \
        "plot '$base.dat' index 0 using 1:2 with linespoints title 'schematic', '$base.dat' index 1 using 1:2 with linespoints title 'extracted'"] \n] $png]

    # LO feedthrough samples at the worst corner
    set corner [worst_corner $layout $loft]
    set base [file join $work lo_feedthrough]
    set png [file join $folder lo_feedthrough.png]
    set handle [open $base.dat w]
    foreach run [list $schematic $layout] {
        foreach {index value} [samples_at $run $loft $corner] {
            puts $handle "$index $value"
        }
        puts $handle "\n"
    }
    close $handle
    lappend written [charts::plot $base [join [list "set terminal pngcairo size 800,500 font ',10'" \
        "set output '$png'" "set termoption noenhanced" "set grid" \
        "set title 'LO feedthrough of the 40 mismatch samples at $corner, the worst corner'" \
        "set xlabel 'sample'" "set ylabel 'LO feedthrough (mV peak)'" "set yrange \[0:[expr {1.2 * $limit}]\]" \
        "plot '$base.dat' index 0 using 1:2 with points pt 6 title 'schematic', '$base.dat' index 1 using 1:2 with points pt 7 title 'extracted', $limit with lines dt 2 lw 2 title 'limit'"] \n] $png]

    # Supply current and gain over the corners
    set base [file join $work corners]
    set png [file join $folder corners.png]
    set handle [open $base.dat w]
    set index 0
    set gains [over_corners $layout conversion_gain $corners]
    foreach {corner current} [over_corners $layout supply_current $corners] {
        set gain [dict get $gains $corner]
        set current_before [expr {[dict exists $schematic [list supply_current $corner]] ? [dict get $schematic [list supply_current $corner]] : "NaN"}]
        set gain_before [expr {[dict exists $schematic [list conversion_gain $corner]] ? [dict get $schematic [list conversion_gain $corner]] : "NaN"}]
        puts $handle "$index $corner $current_before $current $gain_before $gain"
        incr index
    }
    close $handle
    lappend written [charts::plot $base [join [list "set terminal pngcairo size 1000,700 font ',10'" \
        "set output '$png'" "set termoption noenhanced" "set grid" "set multiplot layout 2,1" \
        "set xtics rotate by 45 right" "set ylabel 'supply current (uA)'" \
        "set title 'Supply current and conversion gain over the [dict size $corners] corners'" \
        "plot '$base.dat' using 1:3:xtic(2) with linespoints title 'schematic', '' using 1:4 with linespoints title 'extracted'" \
        "unset title" "set ylabel 'conversion gain (dB)'" \
        "plot '$base.dat' using 1:5:xtic(2) with linespoints title 'schematic', '' using 1:6 with linespoints title 'extracted'" \
        "unset multiplot"] \n] $png]
    return $written
}

# Text of the datasheet from both runs
proc datasheet::text {corners table plots commit {block mixer}} {
    variable ports
    variable blocks
    set info [dict get $blocks $block]
    set lines [list "Generated by [dict get $info generator] from [dict get $info runs], both made on commit $commit. Do not edit." "" \
                   "# [dict get $info title]" "" [dict get $info about] "" \
                   "## Ports" "" "| Port | Direction | Meaning |" "|---|---|---|"]
    foreach {name direction meaning} [string map [list SUPPLY [dict get $info supply]] $ports] {
        lappend lines "| $name | $direction | $meaning |"
    }
    lappend lines "" "## Operating conditions" "" \
        [string map [list CORNERS [dict size $corners]] [dict get $info conditions]] "" \
        "| Corner | Process | Supply (V) | Temperature (C) |" "|---|---|---|---|"
    dict for {name corner} $corners {
        lappend lines "| $name | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] |"
    }
    lappend lines "" "## Figures" "" \
        "The typical value is the one at tt, or the median of the 40 mismatch samples at tt. The worst is the greatest under a maximum and the least above a minimum, over every corner and sample. A row without a limit gives its range. The margin is that of the worst on the extracted layout, positive when the row is met." "" \
        $table "" "## Plots" ""
    foreach {title path} $plots {
        lappend lines "$title" "" "!\[$title\]($path)" ""
    }
    return [join $lines \n]
}

# Text of the datasheet of a block without plots
proc datasheet::sheet_text {block corners table commit} {
    variable sheets
    set info [dict get $sheets $block]
    set lines [list "Generated by [dict get $info generator] from [dict get $info runs], both made on commit $commit. Do not edit." "" \
                   "# [dict get $info title]" "" [dict get $info about] "" \
                   "## Ports" "" "| Port | Direction | Meaning |" "|---|---|---|"]
    foreach {name direction meaning} [dict get $info ports] {
        lappend lines "| $name | $direction | $meaning |"
    }
    lappend lines "" "## Operating conditions" "" [dict get $info conditions] "" \
        "| Corner | Process | Supply (V) | Temperature (C) |" "|---|---|---|---|"
    dict for {name corner} $corners {
        lappend lines "| $name | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] |"
    }
    lappend lines "" "## Figures" "" [dict get $info typical] "" $table
    return [join $lines \n]
}

# Build the datasheet of a block without plots, the LO buffer or the PA driver
proc datasheet::build_sheet {block limit_files schematic_dir layout_dir output commit} {
    variable sheets
    if {![dict exists $sheets $block]} {
        error "no datasheet without plots of cell $block; the cells are [dict keys $sheets]"
    }
    set limits [crossings::limits $limit_files]
    set corners [corners [lindex $limit_files 0]]
    set schematic [crossings::values [file join $schematic_dir values.csv] "run make datasheet" schematic]
    set layout [crossings::values [file join $layout_dir values.csv] "run a whole sign-off first" layout]
    set table [figures_table $limits $schematic $layout]
    netlist::save "[sheet_text $block $corners $table $commit]\n" $output
    return $output
}




# Values of the whole sign-off run, each from the layout unless its row is
# one that the block lets come from a schematic
proc datasheet::whole_values {path partial} {
    set values [crossings::values $path "run a whole sign-off first"]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lassign [split $line ,] row where - - source
        if {$source ne "layout" && ![dict exists $partial $row]} {
            error "values $path, line $number: '$row' at $where comes from the $source, not the layout"
        }
    }
    return $values
}

# Build the datasheet and its plots
proc datasheet::build {limit_files schematic_dir layout_dir output commit work {block mixer}} {
    variable blocks
    if {![dict exists $blocks $block]} {
        error "no datasheet of cell $block; the cells are [dict keys $blocks]"
    }
    set loft [dict get $blocks $block loft]
    set limits [crossings::limits $limit_files]
    set corners [corners [lindex $limit_files 0]]
    set schematic [crossings::values [file join $schematic_dir values.csv] "run make datasheet" schematic]
    set partial [dict get $blocks $block partial]
    set layout [whole_values [file join $layout_dir values.csv] $partial]
    set table [figures_table $limits $schematic $layout $partial]
    set folder [file join [file dirname $output] [file rootname [file tail $output]]]
    lassign [plots $folder $work $schematic_dir $layout_dir $schematic $layout $corners \
                 [dict get $limits $loft max] $loft] gain loft spread
    set relative [file tail $folder]
    set plots [list "Conversion gain against IF level at tt, on the schematic and on the extracted layout." $relative/[file tail $gain] \
                   "LO feedthrough of the 40 mismatch samples at the worst corner, against the limit." $relative/[file tail $loft] \
                   "Supply current and conversion gain over the [dict size $corners] corners." $relative/[file tail $spread]]
    netlist::save "[text $corners $table $plots $commit $block]\n" $output
    return $output
}

# Noise figure from trnoise sources

namespace eval noise {
    # Frequencies of the bench
    variable if_hz 350e6
    variable rf_hz 2.45e9
    variable lo_hz 2.1e9

    # LO drive, differential peak in V, and the phases it is frozen at
    variable lo_peak 0.6
    variable phases 16

    # Source resistance, differential, and the temperature of its noise in
    # the noise figure
    variable source_ohm 200.0
    variable source_kelvin 290.0
    variable boltzmann 1.380649e-23

    # Time step and the trnoise sample interval, 128 to an IF period
    variable per_period 128

    # Records of each noise transient, run side by side. Their band
    # densities are averaged, which has the variance of one record as long
    # as all of them, because trnoise draws new noise in every run.
    variable records 4

    # Band around 2.45 GHz where the output density is averaged, and the
    # bands of the static check
    variable band {2.15e9 2.75e9}
    variable check_bands {if {150e6 550e6} rf {2.15e9 2.75e9}}

    # Agreement of the static check in dB
    variable agreement_db 1.0

    # Density of the unit trnoise voltage that each source scales, in V^2/Hz
    variable unit_density 1e-18

    # Kit devices that get a source: the two terminals it sits across
    variable kinds {
        sg13_lv_nmos {terminals {0 2} gate 1 count 4}
        sg13_lv_pmos {terminals {0 2} gate 1 count 4}
        rppd         {terminals {0 1} gate "" count 3}
    }

    # Devices with noise of their own that get no source
    variable unsourced {cap_cmim}

    # Bench nets of the mixer's ports
    variable bench_nets {VDD vdd VSS 0 IFP ifp IFN ifn LOP lop LON lon RFP rfp RFN rfn IBIAS ibias}
}

# Lines of a subcircuit, continuation lines joined
proc noise::subcircuit {text cell} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set body {}
    set header ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set header $words
        } elseif {$inside && $first eq ".ends"} {
            return [list [lrange $header 2 end] $body]
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "no subcircuit '$cell' with its .ends in the netlist"
}

# Kit devices of a subcircuit body: name, model and nodes
proc noise::devices {body} {
    variable kinds
    variable unsourced
    set devices {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set plain [lmap word [lrange $words 1 end] {expr {[string first = $word] < 0 ? $word : [continue]}}]
        set model [string tolower [lindex $plain end]]
        set nodes [lrange $plain 0 end-1]
        if {[dict exists $kinds $model]} {
            if {[llength $nodes] != [dict get $kinds $model count]} {
                error "device [lindex $words 0] of $model has [llength $nodes] nodes, not [dict get $kinds $model count]"
            }
        } elseif {$model ni $unsourced} {
            error "device [lindex $words 0] has the model '$model', which corbleed gives no noise source"
        }
        lappend devices [dict create name [string tolower [lindex $words 0]] model $model nodes $nodes]
    }
    if {![llength $devices]} {
        error "the subcircuit holds no kit device"
    }
    return $devices
}

# Wiring resistors of an extracted subcircuit body below 1 Gohm, whose share
# of the pair's .noise is printed; the 1e15 ohm ties of floating nets are left
# out. They get no trnoise source, because a current of 4kT/R on each made
# the extracted block's output density scatter from run to run, outside the
# band as well as in it, and stalled the time step at the default abstol.
proc noise::wiring {body {limit 1e9}} {
    set resistors {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase r* [lindex $words 0]]} {
            continue
        }
        lassign $words name a b ohm
        if {[llength $words] < 4 || ![string is double -strict $ohm] || $ohm <= 0} {
            error "wiring resistor $name has no value in ohm: '[string trim $line]'"
        }
        if {$ohm < $limit} {
            lappend resistors [dict create name [string tolower $name] nodes [list $a $b] ohm $ohm]
        }
    }
    return $resistors
}

# Net of a node: an extracted net's pieces are NET__*
proc noise::net {node} {
    set cut [string first __ $node]
    return [string tolower [expr {$cut > 0 ? [string range $node 0 $cut-1] : $node}]]
}

# Groups of devices in parallel, one source each
proc noise::groups {devices} {
    variable kinds
    set groups {}
    set shorted {}
    foreach device $devices {
        set model [dict get $device model]
        if {![dict exists $kinds $model]} {
            continue
        }
        set kind [dict get $kinds $model]
        set nodes [dict get $device nodes]
        set pair [lmap index [dict get $kind terminals] {lindex $nodes $index}]
        set nets [lsort [lmap node $pair {net $node}]]
        if {[lindex $nets 0] eq [lindex $nets 1]} {
            lappend shorted [dict get $device name]
            continue
        }
        set gate [expr {[dict get $kind gate] eq "" ? "" : [net [lindex $nodes [dict get $kind gate]]]}]
        set key [list $model $gate {*}$nets]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create model $model gate $gate nets $nets nodes $pair instances {}]
        }
        dict with groups $key {
            lappend instances [dict get $device name]
        }
    }
    set result {}
    dict for {key group} $groups {
        set gate [dict get $group gate]
        set label "[dict get $group model] [expr {$gate eq "" ? "" : "gate [string toupper $gate], "}][join [lmap net [dict get $group nets] {string toupper $net}] -]"
        dict set group label "$label ([llength [dict get $group instances]])"
        lappend result $group
    }
    return [list $result $shorted]
}

# Bench node of a subcircuit node
proc noise::node {node ports} {
    set name [string tolower $node]
    if {$name in [lmap port $ports {string tolower $port}]} {
        return [bench_net $name]
    }
    return xdut.$name
}

# Bench net of a port of the mixer
proc noise::bench_net {port} {
    variable bench_nets
    foreach {name net} $bench_nets {
        if {[string equal -nocase $name $port]} {
            return $net
        }
    }
    error "the mixer has the port [string toupper $port], which the noise bench does not drive"
}

# Instance line of the mixer in a bench
proc noise::instance {ports cell} {
    return "XDUT [join [lmap port $ports {bench_net $port}]] $cell"
}

# Differential LO levels of the frozen phases; the first is the balanced point
proc noise::levels {} {
    variable lo_peak
    variable phases
    set levels {}
    for {set k 0} {$k < $phases} {incr k} {
        set level [format %.6f [expr {$lo_peak * sin(2 * acos(-1) * $k / $phases)}]]
        if {$level == 0} {
            set level 0.000000
        }
        if {$level ni $levels} {
            lappend levels $level
        }
    }
    return $levels
}

# Bench lines common to every deck: supply, IF source, loads and the mixer
proc noise::bench {header netlist ports cell source} {
    return [list ".include $header" ".include $netlist" ".param vdd=1.2" \
                "VDD vdd 0 {vdd}" "IREF vdd ibias 10u" {*}$source \
                "RSP srcp ifsp 100" "RSN srcn ifsn 100" "CIP ifsp ifp 100p" "CIN ifsn ifn 100p" \
                "CRP rfp 0 50f" "CRN rfn 0 50f" [instance $ports $cell]]
}

# LO lines that hold the pins at a DC level behind the bench's 10 pF, through
# 1 H, so the pins see the same source impedance as in the transient
proc noise::frozen_lo {} {
    return [list "VLOP lodrivep 0 dc 0" "VLON lodriven 0 dc 0" "CLP lodrivep lop 10p" "CLN lodriven lon 10p" \
                "VFP holdp 0 dc 0" "VFN holdn 0 dc 0" "RHP holdp chokep 1e12" "RHN holdn choken 1e12" \
                "LHP chokep lop 1" "LHN choken lon 1"]
}

# Control lines that read the LO bias at rest and then close the hold path
proc noise::hold_lines {} {
    return [list "op" "let vlo = v(lop)" "print vlo" "set vlo = \$&vlo" "alter rhp = 1e-3" "alter rhn = 1e-3"]
}

# Control lines that freeze the LO at a differential level
proc noise::freeze_lines {level} {
    return [list "let held = \$vlo + [expr {$level / 2.0}]" "alter vfp dc = \$&held" \
                "let held = \$vlo - [expr {$level / 2.0}]" "alter vfn dc = \$&held"]
}

# Deck that sizes the sources: at each frozen level, .noise to each output
# and to the pair, and an AC run with a unit current across each group
proc noise::sizing_deck {header netlist ports cell groups levels} {
    variable if_hz
    variable rf_hz
    set lines [list "Mixer noise at frozen LO levels"]
    lappend lines {*}[bench $header $netlist $ports $cell {"VSP srcp 0 dc 0 ac 0.5" "VSN srcn 0 dc 0 ac 0.5 180"}]
    lappend lines {*}[frozen_lo]
    set index 0
    foreach group $groups {
        lappend lines "INZ[incr index] [join [lmap node [dict get $group nodes] {node $node $ports}]] dc 0 ac 0"
    }
    # Free each plot once written, because 225 plots of the extracted netlist
    # reach ngspice's data limit when five runs share the machine
    lappend lines ".control" "set filetype=ascii" "set appendwrite" {*}[hold_lines]
    set sweep "lin 3 $if_hz $rf_hz"
    foreach level $levels {
        lappend lines "echo frozen at $level V" {*}[freeze_lines $level]
        foreach output {v(rfp,rfn) v(rfp) v(rfn)} {
            lappend lines "noise $output vsp $sweep 1" "setplot previous" "write sizing.raw" "destroy all"
        }
        for {set k 1} {$k <= [llength $groups]} {incr k} {
            lappend lines "alter @inz$k\[acmag\] = 1" "ac $sweep" "write sizing.raw v(rfp) v(rfn)" "destroy all" \
                "alter @inz$k\[acmag\] = 0"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Text of a file that must exist
proc noise::contents {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Plots of an ASCII raw file: name, variable names and values per variable
proc noise::read_raw {path} {
    set text [contents $path]
    set starts [regexp -all -indices -inline -line {^Plotname:.*$} $text]
    if {![llength $starts]} {
        error "$path holds no plot"
    }
    lappend starts [list [string length $text] [string length $text]]
    set plots {}
    for {set p 0} {$p < [llength $starts] - 1} {incr p} {
        set from [lindex $starts $p 0]
        set to [expr {[lindex $starts $p+1 0] - 1}]
        lappend plots [raw_plot $path [string range $text $from $to]]
    }
    return $plots
}

# One plot of an ASCII raw file. The values are read as one list of words,
# each point being its index and then one word per variable.
proc noise::raw_plot {path text} {
    regexp {^Plotname:\s*([^\n]*)} $text -> name
    set name [string trim $name]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> variables]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]
            || ![regexp -indices -line {^Variables:\s*$} $text heading]
            || ![regexp -indices -line {^Values:\s*$} $text values_at]} {
        error "$path: plot '$name' lacks its counts, variables or values"
    }
    set complex [regexp -line {^Flags:.*complex} $text]
    set lines [split [string trim [string range $text [lindex $heading 1]+1 [lindex $values_at 0]-1]] \n]
    if {[llength $lines] != $variables || $variables < 1} {
        error "$path: plot '$name' names [llength $lines] variables, not $variables"
    }
    set names {}
    set v 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3 || [lindex $words 0] ne $v} {
            error "$path: plot '$name' has the garbled variable line '[string trim $line]'"
        }
        lappend names [join [lrange $words 1 end-1]]
        incr v
    }

    # Cut the title of an appended plot that follows
    set rest [string range $text [lindex $values_at 1]+1 end]
    set cut [string first "\nTitle:" $rest]
    if {$cut >= 0} {
        set rest [string range $rest 0 $cut]
    }
    set words [regexp -all -inline {\S+} $rest]
    set width [expr {$variables + 1}]
    if {[llength $words] != $points * $width} {
        error "$path: plot '$name' holds [llength $words] values, not $points points of $variables variables"
    }
    set values [lrepeat $variables {}]
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * $width}]
        if {[lindex $words $base] ne $point} {
            error "$path: plot '$name' has a garbled index at point $point"
        }
        for {set v 0} {$v < $variables} {incr v} {
            set word [lindex $words [expr {$base + 1 + $v}]]
            set number [split $word ,]
            foreach part $number {
                if {![string is double -strict $part]} {
                    error "$path: plot '$name' holds '$word' at point $point"
                }
            }
            if {!$complex} {
                set number [lindex $number 0]
            } elseif {[llength $number] != 2} {
                error "$path: plot '$name' holds '$word', not a complex value, at point $point"
            }
            lset values $v end+1 $number
        }
    }
    return [dict create name $name names $names values $values]
}

# Values of a named vector of a plot
proc noise::vector {plot name} {
    set index [lsearch -exact [dict get $plot names] $name]
    if {$index < 0} {
        error "plot '[dict get $plot name]' has no vector $name"
    }
    return [lindex [dict get $plot values] $index]
}

# Output noise density of each device of a plot, V/rtHz at each frequency:
# a device's total is the shortest of the vectors named after it
proc noise::device_densities {plot} {
    set best [dict create]
    foreach name [dict get $plot names] {
        if {[regexp {^onoise_[a-z]\.xdut\.([^.]+)\.} $name -> instance]
                && (![dict exists $best $instance] || [string length $name] < [string length [dict get $best $instance]])} {
            dict set best $instance $name
        }
    }
    set densities [dict create]
    dict for {instance name} $best {
        dict set densities $instance [vector $plot $name]
    }
    return $densities
}

# Output noise density of one device from the densities of a plot
proc noise::device_density {densities instance plot} {
    if {![dict exists $densities $instance]} {
        error "plot '[dict get $plot name]' has no noise of the device [string toupper $instance]"
    }
    return [dict get $densities $instance]
}

# Squared magnitude of a complex value
proc noise::power {value} {
    lassign $value re im
    return [expr {$re * $re + $im * $im}]
}

# Current noise density across a group, A^2/Hz at each frequency, from its
# devices' noise at both outputs (each the densities of a plot and the plot)
# and the transfer of a unit current there.
# Summing over both outputs keeps the density defined where one transfer
# vanishes, as the input pair's does at the balanced point.
proc noise::group_density {positive negative transfer instances} {
    lassign $positive high positive
    lassign $negative low negative
    set densities {}
    lassign $transfer zp zn
    set points [llength $zp]
    for {set f 0} {$f < $points} {incr f} {
        set noise 0.0
        foreach instance $instances {
            set noise [expr {$noise + [lindex [device_density $high $instance $positive] $f] ** 2
                             + [lindex [device_density $low $instance $negative] $f] ** 2}]
        }
        set gain [expr {[power [lindex $zp $f]] + [power [lindex $zn $f]]}]
        if {$gain <= 0} {
            error "the unit current across [lindex $instances 0] reaches neither output"
        }
        lappend densities [expr {$noise / $gain}]
    }
    return $densities
}

# Share of each group in the pair's output noise, and of what has no source
proc noise::shares {pair groups {wiring {}}} {
    set total [lmap value [vector $pair onoise_spectrum] {expr {$value ** 2}}]
    set shares {}
    set sourced [lrepeat [llength $total] 0.0]
    set densities [device_densities $pair]
    foreach group $groups {
        set part [lrepeat [llength $total] 0.0]
        foreach instance [dict get $group instances] {
            set f 0
            foreach value [device_density $densities $instance $pair] {
                lset part $f [expr {[lindex $part $f] + $value ** 2}]
                incr f
            }
        }
        set f 0
        foreach value $part {
            lset sourced $f [expr {[lindex $sourced $f] + $value}]
            incr f
        }
        lappend shares [dict get $group label] $part
    }
    if {[llength $wiring]} {
        set part [lrepeat [llength $total] 0.0]
        foreach resistor $wiring {
            set f 0
            foreach value [vector $pair onoise_r.xdut.[dict get $resistor name]] {
                lset part $f [expr {[lindex $part $f] + $value ** 2}]
                incr f
            }
        }
        set sourced [lmap all $sourced value $part {expr {$all + $value}}]
        lappend shares "wiring resistance ([llength $wiring]), no source" $part
    }
    set source [lmap p [vector $pair onoise_rsp] n [vector $pair onoise_rsn] {expr {$p ** 2 + $n ** 2}}]
    lappend shares "IF source 200 ohm" $source
    lappend shares "no source (capacitors)" [lmap all $total sourced $sourced value $source {
        expr {max(0.0, $all - $sourced - $value)}
    }]
    return [list $total $shares]
}

# Densities of every group at every frozen level, from the sizing deck's plots
proc noise::sizing {plots groups levels {wiring {}}} {
    set count [llength $groups]
    set expected [expr {[llength $levels] * (3 + $count)}]
    if {[llength $plots] != $expected} {
        error "the sizing run wrote [llength $plots] plots, not $expected"
    }
    set table {}
    set index 0
    foreach level $levels {
        lassign [lrange $plots $index [expr {$index + 2}]] pair positive negative
        incr index 3
        lassign [shares $pair $groups $wiring] total shares
        set positive [list [device_densities $positive] $positive]
        set negative [list [device_densities $negative] $negative]
        set densities {}
        foreach group $groups {
            set ac [lindex $plots $index]
            incr index
            set transfer [list [vector $ac v(rfp)] [vector $ac v(rfn)]]
            lappend densities [group_density $positive $negative $transfer [dict get $group instances]]
        }
        dict set table $level [dict create total $total shares $shares densities $densities \
                                   frequencies [vector $pair frequency]]
    }
    return $table
}

# Frequency at which a group's white density is taken where its densities at
# 350 MHz and 2.45 GHz differ by more than a factor of 2: where the group adds
# more to the pair's output noise over all levels. A bias device behind a
# bypass capacitor reaches the output through other paths at 2.45 GHz, so its
# density there is far from its density at 350 MHz.
proc noise::choices {table count} {
    set choices {}
    for {set index 0} {$index < $count} {incr index} {
        set low 0.0
        set high 0.0
        dict for {level entry} $table {
            set part [lindex [dict get $entry shares] [expr {2 * $index + 1}]]
            set low [expr {$low + [lindex $part 0]}]
            set high [expr {$high + [lindex $part end]}]
        }
        lappend choices [expr {$high > $low ? "end" : 0}]
    }
    return $choices
}

# White density of a group from its densities at 350 MHz and 2.45 GHz: their
# geometric mean where they are within a factor of 2, which splits the error
# evenly between the two, else the density at the chosen frequency
proc noise::white {densities choice} {
    set low [lindex $densities 0]
    set high [lindex $densities end]
    if {$low > 0 && $high > 0 && $high <= 2 * $low && $low <= 2 * $high} {
        return [expr {sqrt($low * $high)}]
    }
    return [lindex $densities $choice]
}

# trnoise amplitude, V rms, of a white density in V^2/Hz at a sample interval
proc noise::amplitude {density interval} {
    if {$density < 0 || $interval <= 0} {
        error "no trnoise amplitude for density $density and interval $interval"
    }
    return [expr {sqrt($density / (2.0 * $interval))}]
}

# Source lines: a unit trnoise voltage for each group and a current across the
# group that scales it by the root of its density at the LO level
proc noise::source_lines {groups table ports interval} {
    variable unit_density
    set unit [amplitude $unit_density $interval]
    set levels [lsort -real [dict keys $table]]
    set choices [choices $table [llength $groups]]
    set lines {}
    set index 0
    foreach group $groups {
        set points {}
        foreach level $levels {
            set density [white [lindex [dict get $table $level densities] $index] [lindex $choices $index]]
            lappend points $level [format %.6g [expr {sqrt($density / $unit_density)}]]
        }
        incr index

        # Hold the end values outside the frozen range
        set table_points [list -10 [lindex $points 1] {*}$points 10 [lindex $points end]]
        lappend lines "VNZ$index nz$index 0 dc 0 trnoise([format %.6g $unit] $interval 0 0)" \
            "BNZ$index [join [lmap node [dict get $group nodes] {node $node $ports}]] I = v(nz$index) * pwl(v(lop,lon), [join $table_points {, }])"
    }
    return $lines
}

# IF source lines at rest, each pin's 100 ohm with its own trnoise
proc noise::source_noise {kelvin interval} {
    variable boltzmann
    variable source_ohm
    set unit [format %.6g [amplitude [expr {4 * $boltzmann * $kelvin * $source_ohm / 2}] $interval]]
    return [list "VSP srcp 0 dc 0 trnoise($unit $interval 0 0)" "VSN srcn 0 dc 0 trnoise($unit $interval 0 0)"]
}

# Transient deck of the output noise, its spectrum written for the band
# average; LO is "run" or a frozen level
proc noise::transient_deck {header netlist ports cell groups table lo kelvin samples {devices 1}} {
    variable if_hz
    variable lo_hz
    variable lo_peak
    variable per_period
    set step [format %.6g [expr {1.0 / $if_hz / $per_period}]]
    set lines [list "Mixer output noise" \
        "* ngspice leaves the devices' own noise out of a transient, so trnoise sources" \
        "* stand in for it. Each group of kit devices in parallel gets one white current" \
        "* source from drain to source (or across a resistor), sized by .noise with the" \
        "* LO frozen at 16 phases of its period. Its density at each phase is the" \
        "* group's output noise at both outputs over the output of a unit current at the" \
        "* same place, and a pwl of the LO pins' voltage scales a unit trnoise to follow" \
        "* it. The IF source's 200 ohm is two trnoise voltages of 4kT 100 ohm each." \
        "* Extracted wiring resistors get no source. The time step and the trnoise" \
        "* interval are 1/128 of the IF period, and the output spectrum is an FFT of a" \
        "* power of two of samples after two IF periods of settle." \
        ".options klu"]
    lappend lines {*}[bench $header $netlist $ports $cell [source_noise $kelvin $step]]
    if {$lo eq "run"} {
        set half [expr {$lo_peak / 2.0}]
        lappend lines "VLOP lodrivep 0 sin(0 $half $lo_hz)" "VLON lodriven 0 sin(0 -$half $lo_hz)" \
            "CLP lodrivep lop 10p" "CLN lodriven lon 10p"
    } else {
        lappend lines {*}[frozen_lo]
    }
    if {$devices} {
        lappend lines {*}[source_lines $groups $table $ports $step]
    }

    # Settle two IF periods, then record a power of two of samples, because
    # ngspice pads its FFT to one
    set settle [expr {2.0 / $if_hz}]
    set stop [expr {$settle + ($samples - 1) * $step}]
    lappend lines ".control" "set filetype=ascii"
    if {$lo ne "run"} {
        lappend lines {*}[hold_lines] {*}[freeze_lines $lo]
    }
    lappend lines "save v(rfp) v(rfn)" "tran $step [format %.9g $stop] [format %.9g $settle] $step" \
        "linearize v(rfp) v(rfn)" "let samples = length(time)" "print samples" \
        "let vout = v(rfp) - v(rfn)" "set specwindow=none" "fft vout" "let amplitude = mag(vout)" \
        "write spectrum.raw amplitude" ".endc" ".end"
    return [join $lines \n]
}

# Mean one-sided density over a band, V^2/Hz, from FFT peak amplitudes of a
# record of samples at a step; bins are k over the record length
proc noise::band_density {amplitudes samples step band} {
    lassign $band low high
    set length [expr {$samples * $step}]
    set sum 0.0
    set bins 0
    set k 0
    foreach amplitude $amplitudes {
        set f [expr {$k / $length}]
        if {$f >= $low && $f <= $high} {
            set sum [expr {$sum + $amplitude ** 2}]
            incr bins
        }
        incr k
    }
    if {$bins < 1} {
        error "no FFT bin between $low and $high Hz"
    }
    return [list [expr {$sum / $bins * $length / 2.0}] $bins]
}

# Difference of two densities in dB and whether it is within the agreement
proc noise::agree {transient reference} {
    variable agreement_db
    if {$transient <= 0 || $reference <= 0} {
        error "no agreement of a density that is not positive ($transient, $reference)"
    }
    set difference [expr {10 * log10($transient / $reference)}]
    return [list $difference [expr {abs($difference) <= $agreement_db}]]
}

# Largest of named shares
proc noise::largest {shares} {
    set best ""
    set size -1
    foreach {name value} $shares {
        if {$value > $size} {
            set best $name
            set size $value
        }
    }
    if {$best eq ""} {
        error "no share to pick the largest of"
    }
    return $best
}

# Temperature of a header's .temp line in kelvin, 27 C without one
proc noise::kelvin {header} {
    set celsius 27
    foreach line [split [contents $header] \n] {
        if {[regexp -nocase {^\s*\.temp\s+(\S+)} $line -> value]} {
            if {![string is double -strict $value]} {
                error "$header has the temperature '$value'"
            }
            set celsius $value
        }
    }
    return [expr {$celsius + 273.15}]
}

# Mixer of a netlist file: its ports, groups and the devices left without a source
proc noise::mixer {netlist cell} {
    lassign [subcircuit [contents $netlist] $cell] ports body
    lassign [groups [devices $body]] groups shorted
    return [dict create ports $ports groups $groups shorted $shorted wiring [wiring $body] cell $cell \
                netlist [file normalize $netlist]]
}

# Size the sources of a mixer in a folder; adds the levels and the table
proc noise::size_sources {mixer header folder} {
    set levels [levels]
    dict with mixer {
        set deck [sizing_deck $header $netlist $ports $cell $groups $levels]
    }
    kit::run $folder sizing $deck sizing.raw
    set plots [read_raw [file join $folder sizing.raw]]
    dict set mixer levels $levels
    dict set mixer table [sizing $plots [dict get $mixer groups] $levels [dict get $mixer wiring]]
    return $mixer
}

# Tone deck: -30 dBm at 350 MHz, read as the gain bench reads it, at the
# noise transient's step
proc noise::tone_deck {mixer header} {
    variable if_hz
    variable lo_hz
    variable lo_peak
    variable per_period
    set step [format %.6g [expr {1.0 / $if_hz / $per_period}]]
    set half [expr {$lo_peak / 2.0}]
    set lines [list "Mixer conversion gain for the noise figure" ".options klu"]
    dict with mixer {
        lappend lines {*}[bench $header $netlist $ports $cell [list "VSP srcp 0 sin(0 20m $if_hz)" "VSN srcn 0 sin(0 -20m $if_hz)"]]
    }
    lappend lines "VLOP lodrivep 0 sin(0 $half $lo_hz)" "VLON lodriven 0 sin(0 -$half $lo_hz)" \
        "CLP lodrivep lop 10p" "CLN lodriven lon 10p" ".control" \
        "tran $step [format %.9g [expr {4.0 / $if_hz}]] 0 $step" "linearize v(rfp) v(rfn)" \
        "let first = [expr {2 * $per_period}]" "let last = first + [expr {2 * $per_period - 1}]" \
        "let t = time\[first,last\]" "let vout = v(rfp)\[first,last\] - v(rfn)\[first,last\]" \
        "let c = mean(vout*cos(2*pi*[expr {$if_hz + $lo_hz}]*t))" "let s = mean(vout*sin(2*pi*[expr {$if_hz + $lo_hz}]*t))" \
        "let rf_mvpk = 2000*sqrt(c^2 + s^2)" "print rf_mvpk" ".endc" ".end"
    return [join $lines \n]
}

# Output densities in bands of a transient split into records of equal
# samples, run side by side; returns the mean density and the bins of all
# records in each band
proc noise::output_density {mixer header folder lo kelvin samples bands {devices 1} {records 1}} {
    variable if_hz
    variable per_period
    dict with mixer {
        set deck [transient_deck $header $netlist $ports $cell $groups $table $lo $kelvin $samples $devices]
    }
    set runs {}
    for {set record 1} {$record <= $records} {incr record} {
        lappend runs [list [file join $folder record$record] output $deck spectrum.raw]
    }
    set logs [kit::run_all $runs]
    return [record_densities [lmap run $runs {lindex $run 0}] $logs $samples [expr {1.0 / $if_hz / $per_period}] $bands]
}

# Mean band densities of records, each read whole from its folder and log;
# returns the mean density and the bins of all records in each band
proc noise::record_densities {folders logs samples step bands} {
    if {![llength $folders] || [llength $folders] != [llength $logs]} {
        error "[llength $folders] record folders for [llength $logs] logs"
    }
    set sums [lrepeat [llength $bands] {0.0 0}]
    foreach folder $folders log $logs {
        set where "noise record $folder"
        set written [dict get [kit::expect [kit::printed $log] samples $where] samples]
        if {$written != $samples} {
            error "$where recorded [format %.0f $written] samples, not $samples"
        }
        set path [file join $folder spectrum.raw]
        if {![file isfile $path]} {
            error "$where wrote no spectrum.raw"
        }
        set amplitudes [vector [lindex [read_raw $path] 0] amplitude]
        if {[llength $amplitudes] != $samples / 2 + 1} {
            error "$where has [llength $amplitudes] spectrum lines, not [expr {$samples / 2 + 1}]"
        }
        set i 0
        foreach band $bands {
            lassign [band_density $amplitudes $samples $step $band] density bins
            lassign [lindex $sums $i] sum count
            lset sums $i [list [expr {$sum + $density}] [expr {$count + $bins}]]
            incr i
        }
    }
    return [lmap pair $sums {
        lassign $pair sum count
        list [expr {$sum / [llength $folders]}] $count
    }]
}

# SSB noise figure: the band density over the source's own noise at the
# conversion gain from its EMF
proc noise::figure {mixer header folder samples} {
    variable band
    variable boltzmann
    variable source_kelvin
    variable source_ohm
    set mixer [size_sources $mixer $header [file join $folder sizing]]
    set values [kit::printed [kit::run [file join $folder tone] tone [tone_deck $mixer $header]]]
    set rf [dict get [kit::expect $values rf_mvpk "tone run"] rf_mvpk]
    variable records
    lassign [lindex [output_density $mixer $header [file join $folder output] run $source_kelvin \
                         [expr {$samples / $records}] [list $band] 1 $records] 0] density bins
    set gain [expr {$rf / 40.0}]
    set source [expr {4 * $boltzmann * $source_kelvin * $source_ohm * $gain ** 2}]
    variable if_hz
    variable per_period
    return [dict create nf_ssb_db [expr {10 * log10($density / $source)}] out_nv [expr {1e9 * sqrt($density)}] \
                source_nv [expr {1e9 * sqrt($source)}] cg_emf_db [expr {20 * log10($gain)}] bins $bins \
                record_ns [expr {1e9 * $samples / $if_hz / $per_period}] mixer $mixer]
}

# Deck of the pair's .noise at a frozen level over the bands of the static check
proc noise::reference_deck {mixer header level} {
    variable check_bands
    set lines [list "Mixer noise at a frozen LO level over the check bands"]
    dict with mixer {
        lappend lines {*}[bench $header $netlist $ports $cell {"VSP srcp 0 dc 0 ac 0.5" "VSN srcn 0 dc 0 ac 0.5 180"}]
    }
    lappend lines {*}[frozen_lo] ".control" "set filetype=ascii" "set appendwrite" {*}[hold_lines] {*}[freeze_lines $level]
    foreach {name band} $check_bands {
        lappend lines "noise v(rfp,rfn) vsp lin 9 [join $band] 1" "setplot previous" "write reference.raw onoise_spectrum" \
            "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Static check: with the LO frozen at a level, the transient's band densities
# against .noise; returns one row per band
proc noise::static_check {mixer header folder level samples} {
    variable check_bands
    set kelvin [kelvin $header]
    kit::run [file join $folder reference] reference [reference_deck $mixer $header $level] reference.raw
    set plots [read_raw [file join $folder reference reference.raw]]
    if {[llength $plots] != [dict size $check_bands]} {
        error "the reference run wrote [llength $plots] plots, not [dict size $check_bands]"
    }
    set bands [dict values $check_bands]
    variable records
    set densities [output_density $mixer $header [file join $folder transient] $level $kelvin \
                       [expr {$samples / $records}] $bands 1 $records]
    set rows {}
    foreach band $bands plot $plots result $densities {
        set values [vector $plot onoise_spectrum]
        set reference [expr {[tcl::mathop::+ {*}[lmap value $values {expr {$value ** 2}}]] / [llength $values]}]
        lassign $result density bins
        lassign [agree $density $reference] difference ok
        lappend rows [dict create band $band reference $reference density $density bins $bins difference $difference ok $ok]
    }
    return $rows
}

# Lines that describe the sources of a sized mixer and the largest shares
# of the pair's output noise at 2.45 GHz at the balanced and switched levels
proc noise::summary {mixer} {
    variable phases
    variable lo_peak
    set groups [dict get $mixer groups]
    set devices [tcl::mathop::+ {*}[lmap group $groups {llength [dict get $group instances]}]]
    set lines [list "noise: [llength $groups] sources across $devices kit devices, sized by .noise at\
        [llength [dict get $mixer levels]] LO levels of $phases phases; [llength [dict get $mixer shorted]]\
        devices with drain and source on one net get none"]
    foreach {name level} [list balanced [lindex [levels] 0] switched [format %.6f $lo_peak]] {
        set entry [dict get $mixer table $level]
        set total [lindex [dict get $entry total] end]
        set shares {}
        foreach {label part} [dict get $entry shares] {
            lappend shares $label [expr {[lindex $part end] / $total}]
        }
        lappend lines "noise: $name LO ($level V), pair's output noise at 2.45 GHz\
            [format %.3g [expr {1e9 * sqrt($total)}]] nV/rtHz, largest share [largest $shares]"
        foreach {label share} [lsort -stride 2 -index 1 -real -decreasing $shares] {
            if {$share >= 0.01} {
                lappend lines [format "  %-44s %5.1f %%" $label [expr {100 * $share}]]
            }
        }
    }
    return [join $lines \n]
}

# Line of one band of the static check
proc noise::check_line {name level row} {
    lassign [dict get $row band] low high
    set text [format "%s LO (%s V), %g to %g MHz: .noise %.4g, transient %.4g V^2/Hz over %d bins, %+.2f dB" \
                  $name $level [expr {$low / 1e6}] [expr {$high / 1e6}] [dict get $row reference] \
                  [dict get $row density] [dict get $row bins] [dict get $row difference]]
    return [expr {[dict get $row ok] ? $text : "MISS $text"}]
}

# Figures that a noise run printed in its log
proc noise::logged {path} {
    return [kit::expect [kit::printed [contents $path]] {nf_ssb_db out_nv source_nv cg_emf_db record_ns bins} $path]
}

# Spread of figures: the greatest less the least
proc noise::spread {values} {
    if {![llength $values]} {
        error "no figure to take the spread of"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Report of the noise study: five runs of the extracted block, the share
# lines of the first, the static check's lines and the sweep points
proc noise::report {runs shares check sweep commit} {
    variable band
    set lines [list "<!-- Generated by corbleed noise-report from build/noise (make noise-study). Do not edit. -->" "" \
        "# SSB noise figure" "" \
        "The noise bench (\`corbleed noise\`, the bench of the ssb_noise_figure row) and the method are described in doc/noise-figure.rst. Every run below was made on commit $commit by \`make noise-study\`." "" \
        "## Figure at tt on the extracted block" "" \
        "Five runs of the same bench on the extracted netlist of the last sign-off run. trnoise takes no seed, so each run draws its own noise." "" \
        "| Run | NF (dB) | Output (nV/rtHz) | Source alone (nV/rtHz) | Gain from the EMF (dB) | Bins |" \
        "|---|---|---|---|---|---|"]
    set figures {}
    foreach {name values} $runs {
        lappend figures [dict get $values nf_ssb_db]
        lappend lines [format "| %s | %.2f | %.3f | %.3f | %.2f | %d |" $name {*}[lmap key {nf_ssb_db out_nv source_nv cg_emf_db bins} {dict get $values $key}]]
    }
    set first [lindex $runs 1]
    set mean [expr {[tcl::mathop::+ {*}$figures] / double([llength $figures])}]
    lappend lines "" [format "The mean is %.2f dB and the spread (greatest less least) is %.2f dB over %d runs.\
        Each run records %.0f ns, and the output density is averaged over %d FFT bins from %g to %g GHz." \
        $mean [spread $figures] [llength $figures] [dict get $first record_ns] [dict get $first bins] \
        [expr {[lindex $band 0] / 1e9}] [expr {[lindex $band 1] / 1e9}]] ""
    lappend lines "The shares of the pair's output noise at 2.45 GHz from \`.noise\` of run 1, with the LO frozen at the balanced point and at the positive peak:" "" "\`\`\`"
    lappend lines {*}$shares "\`\`\`" ""
    lappend lines "## Static check on the schematic" "" \
        "With the LO held at DC, the trnoise transient is compared with .noise of the same circuit in two bands (\`corbleed noise-check\`, which CI runs)." "" "```"
    lappend lines {*}$check "```" ""
    lappend lines "## Bleed ratio" "" \
        "The schematic netlists of the bleed sweep (\`make sweep\`), one run each. At 0 % the two netlists hold the same circuit, so their difference is the spread of a run on the schematic. Fig. 5 of \"2.45GHz CMOS Up-conversion Mixer & LO Buffer Design\" (Choi et al., section III) shows the SSB noise figure falling as the bleed ratio grows with current reuse, and not improving with bleeding alone." "" \
        "| Bleed ratio | Reuse | NF (dB) | Gain from the EMF (dB) | Output (nV/rtHz) | Trend in Fig. 5 of the paper |" \
        "|---|---|---|---|---|---|"
    foreach {name values} $sweep {
        if {![regexp {ratio(\d+)_(on|off)} $name -> ratio reuse]} {
            error "sweep point '$name' is not named ratioNN_on or ratioNN_off"
        }
        set trend [expr {$ratio == 0 ? "no bleeding" : ($reuse eq "on" ? "falls with more bleeding" : "does not improve")}]
        lappend lines [format "| %d %% | %s | %.2f | %.2f | %.3f | %s |" [scan $ratio %d] $reuse \
                           {*}[lmap key {nf_ssb_db cg_emf_db out_nv} {dict get $values $key}] $trend]
    }
    return [join $lines \n]\n
}

package provide corbleed::noise 0.1

# Device tables

namespace eval tables {
    variable columns {Wf(um) L(um) VDS(V) VGS(V) ID/W(uA/um) gm/ID(1/V) fT(GHz) gds/W(uS/um) Cgg/W(fF/um) Cgd/W(fF/um) Cdd/W(fF/um) Cdg/W(fF/um) VTH(V)}
    variable names {Wf L VDS VGS ID/W gm/ID fT gds/W Cgg/W Cgd/W Cdd/W Cdg/W VTH}

    # Sweep of each device's tables: finger widths and lengths in um, VGS
    # and VDS magnitudes in V as start, stop and step, and the bias of its
    # mismatch sample. The hv devices start at their least lengths and reach
    # the coin cell's 3.3 V on coarser steps. They are looked up at their
    # lengths only, because their threshold bends so much with length that
    # a current interpolated between lengths missed by up to 15 %. Their
    # gds/W is the terminal conductance (see below).
    variable grids {
        sg13_lv_nmos {finger_widths {0.25 0.5 1.0 2.0 3.0 5.0 10.0} lengths {0.13 0.18 0.25 0.35 0.5 0.7 1.0 1.5 2.0}
                      vgs {0 1.2 0.005} vds {0.1 1.2 0.1} bias 0.6}
        sg13_lv_pmos {finger_widths {0.25 0.5 1.0 2.0 3.0 5.0 10.0} lengths {0.13 0.18 0.25 0.35 0.5 0.7 1.0 1.5 2.0}
                      vgs {0 1.2 0.005} vds {0.1 1.2 0.1} bias 0.6}
        sg13_hv_nmos {finger_widths {0.5 1.0 2.0 5.0 10.0} lengths {0.45 0.6 1.0 1.5 2.0}
                      vgs {0 3.3 0.01} vds {0.1 3.3 0.2} bias 1.5 exact_lengths 1 gate_bulk_overlap 1
                      terminal_conductance 1}
        sg13_hv_pmos {finger_widths {0.5 1.0 2.0 5.0 10.0} lengths {0.4 0.6 1.0 1.5 2.0}
                      vgs {0 3.3 0.01} vds {0.1 3.3 0.2} bias 1.5 exact_lengths 1 terminal_conductance 1}
    }

    # Each swept device has two fingers
    variable fingers 2

    # Mismatch sample: pairs at two gate areas, W and L in um
    variable pairs 40
    variable areas {{1.0 1.0} {5.0 2.0}}
    variable mismatch_columns {device W(um) L(um) area(um2) pairs sigma_dVTH(mV) AVT(mV*um) kit_AVT(mV*um)}

    # Column values of each sweep point, computed by ngspice from the PSP
    # instance's own quantities. The totals take in the overlap and
    # junction capacitances, which PSP reports apart from cgg, cgd and cdd.
    # @B is the gate-bulk overlap of every finger, which PSP leaves out of
    # cgg too. Only sg13_hv_nmos has one worth counting (its Cgg/W read up
    # to 13 % below an AC run without it), so the others take zero and
    # keep their tables as they were.
    # Cdg is the drain's transcapacitance to the gate, so that the drain
    # current for a gate voltage at frequency f is (gm - j 2 pi f Cdg) v.
    # Note that PSP's cdd and cdg split the channel charge between the
    # drain and the other terminals otherwise than the charges it applies,
    # so Cdd/W and Cdg/W of the hv devices miss an AC run by up to 7 %.
    variable formulas {
        idw   {1e6*abs(@I[ids])/@W}
        gmid  {abs(@I[gm])/abs(@I[ids])}
        ft    {abs(@I[gm])/(2*pi*(@I[cgg]+@I[cgsol]+@I[cgdol]+@B))/1e9}
        gdsw  {1e6*abs(@I[gds])/@W}
        cggw  {1e15*(@I[cgg]+@I[cgsol]+@I[cgdol]+@B)/@W}
        cgdw  {1e15*(@I[cgd]+@I[cgdol])/@W}
        cddw  {1e15*(@I[cdd]+@I[cgdol]+@I[cjd])/@W}
        cdgw  {1e15*(@I[cdg]+@I[cgdol])/@W}
        vth   {abs(@I[vth])}
    }
    variable quantities {ids gm gds cgg cgsol cgdol cgd cdd cdg cjd vth}

    # Terminal conductance of the hv devices. PSP's gds leaves out what the
    # impact-ionisation current does through the bulk resistance, where it
    # lifts the internal bulk and so the drain current (10 % of gds on
    # sg13_hv_nmos at 3.3 V and -40 C). A twin instance @J sits a step @D
    # lower in VDS in the same sweep, and the rise of the internal bulk
    # (PSP's vsb) over that step, times gmb, is added to gds.
    variable terminal_formula {1e6*(abs(@I[gds]) + abs(@I[gmb])*(abs(@I[vsb]) - abs(@J[vsb]))/@D)/@W}
    variable terminal_step 0.01

    # Tables read so far, by path
    variable cache {}
}

# Path of one table
proc tables::path {folder device corner} {
    return [file join $folder $device.$corner.tbl]
}

# Numbers of one line, exactly count of them and each finite
proc tables::numbers {line count} {
    variable patterns
    if {![info exists patterns($count)]} {
        set patterns($count) "[string repeat {%g } $count]%s"
    }
    set values [scan $line $patterns($count)]
    if {[llength $values] != $count + 1 || [lindex $values end] ne ""} {
        error "'$line' is not $count numbers"
    }
    set values [lrange $values 0 end-1]
    if {"" in $values} {
        error "'$line' is not $count numbers"
    }
    if {!([tcl::mathfunc::max {*}$values] < 1e300 && [tcl::mathfunc::min {*}$values] > -1e300)} {
        error "'$line' holds a number that is not finite"
    }
    return $values
}

# One setting of a device's sweep grid
proc tables::grid {device key} {
    variable grids
    kit::device $device
    return [dict get $grids $device $key]
}

# Switch of a device's grid, 0 where the grid leaves it out
proc tables::setting {device key} {
    variable grids
    kit::device $device
    return [expr {[dict exists $grids $device $key] && [dict get $grids $device $key]}]
}

# Output file of one finger width and length
proc tables::sweep_file {width_index length_index} {
    return sweep_${width_index}_$length_index.dat
}

# Deck that sweeps one device at one corner over every finger width and length
proc tables::sweep_deck {device corner} {
    variable fingers
    variable formulas
    variable quantities
    variable terminal_formula
    variable terminal_step
    set settings [kit::device $device]
    set instance "n.xm1.[dict get $settings instance]"
    set sign [dict get $settings polarity]
    set finger_widths [grid $device finger_widths]
    set lengths [grid $device lengths]
    lassign [grid $device vgs] gate_start gate_stop gate_step
    lassign [grid $device vds] drain_start drain_stop drain_step

    set overlap 0
    set saved [list v(d)]
    foreach quantity $quantities {
        lappend saved "@$instance\[$quantity\]"
    }
    if {[setting $device gate_bulk_overlap]} {
        set overlap "$fingers*@$instance\[lp_cgbov\]"
        lappend saved "@$instance\[lp_cgbov\]"
    }
    set lines [list "* corbleed device table of $device at $corner" [kit::header $corner]]
    lappend lines ".param width=[expr {$fingers * [lindex $finger_widths 0]}]u length=[lindex $lengths 0]u" \
        "VD d 0 0" "VG g 0 0" \
        "XM1 d g 0 0 $device w={width} l={length} ng=$fingers"

    # Add the twin a step lower in VDS
    set gdsw [dict get $formulas gdsw]
    if {[setting $device terminal_conductance]} {
        set twin "n.xm2.[dict get $settings instance]"
        lappend lines "VSTEP d d2 [expr {$sign * $terminal_step}]" \
            "XM2 d2 g 0 0 $device w={width} l={length} ng=$fingers"
        lappend saved "@$instance\[gmb\]" "@$instance\[vsb\]" "@$twin\[vsb\]"
        set gdsw [string map [list @J "@$twin" @D $terminal_step] $terminal_formula]
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    set i 0
    foreach finger_width $finger_widths {
        incr i
        set total [expr {$fingers * $finger_width}]
        set j 0
        foreach length $lengths {
            incr j
            lappend lines "alterparam width=${total}u" "alterparam length=${length}u" "reset" "save [join $saved]" \
                "dc VG 0 [expr {$sign * $gate_stop}] [expr {$sign * $gate_step}] VD [expr {$sign * $drain_start}] [expr {$sign * $drain_stop}] [expr {$sign * $drain_step}]" \
                "let vds = abs(v(d))"
            foreach {name formula} [dict replace $formulas gdsw $gdsw] {
                lappend lines "let $name = [string map [list @I "@$instance" @W $total @B $overlap] $formula]"
            }
            lappend lines "wrdata [sweep_file $i $j] vds [join [dict keys $formulas]]"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Table lines from one sweep output: finger width and length, then the columns
proc tables::lines {path finger_width length} {
    variable formulas
    set handle [open $path]
    set text [split [string trim [::read $handle]] \n]
    close $handle

    set wanted [list v-sweep vds {*}[dict keys $formulas]]
    if {[regexp -all -inline {\S+} [lindex $text 0]] ne $wanted} {
        error "$path: its header is not '$wanted'"
    }
    set pattern "[format %g $finger_width] [format %g $length][string repeat { %.6g} [llength $wanted]]"
    set result {}
    foreach line [lrange $text 1 end] {
        if {[catch {numbers $line [llength $wanted]} values]} {
            error "$path: $values"
        }
        lassign $values gate drain
        lappend result [format $pattern $drain [expr {abs($gate)}] {*}[lrange $values 2 end]]
    }
    return $result
}

# Write one table, whole or not at all
proc tables::write {path device corner lines} {
    variable columns
    variable fingers
    set settings [kit::corner $corner]
    set handle [open $path.partial w]
    puts $handle "# Device table of $device at $corner (mos_[dict get $settings process], [dict get $settings temp] C), written by corbleed tables. Each device has $fingers fingers of Wf, source and bulk grounded. PMOS voltages and currents are magnitudes."
    puts $handle [join $columns " "]
    puts $handle [join $lines \n]
    puts $handle "# end of table, [llength $lines] rows"
    close $handle
    file rename -force $path.partial $path
}

# Outputs of one device's sweep
proc tables::sweep_outputs {device} {
    set outputs {}
    for {set i 1} {$i <= [llength [grid $device finger_widths]]} {incr i} {
        for {set j 1} {$j <= [llength [grid $device lengths]]} {incr j} {
            lappend outputs [sweep_file $i $j]
        }
    }
    return $outputs
}

# Run folder of one device at one corner
proc tables::run_folder {folder device corner} {
    return [file join $folder run $device.$corner]
}

# Write the table of one finished sweep and drop its outputs
proc tables::finish_one {folder device corner} {
    set run [run_folder $folder $device $corner]
    set lines {}
    set i 0
    foreach finger_width [grid $device finger_widths] {
        incr i
        set j 0
        foreach length [grid $device lengths] {
            incr j
            lappend lines {*}[tables::lines [file join $run [sweep_file $i $j]] $finger_width $length]
        }
    }
    set path [path $folder $device $corner]
    write $path $device $corner $lines

    # Drop the sweep outputs, which the table now holds
    foreach output [sweep_outputs $device] {
        file delete [file join $run $output]
    }
    return $path
}

# Seconds since a start in milliseconds
proc tables::since {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Names of every table as DEVICE.CORNER, or of those named, each checked
proc tables::names {{only {}}} {
    set all {}
    foreach device [kit::device] {
        foreach corner [kit::corner] {
            lappend all $device.$corner
        }
    }
    foreach name $only {
        if {$name ni $all} {
            error "'$name' is not a table of corbleed, which builds [join $all {, }]"
        }
    }
    return [expr {[llength $only] ? [lmap name $all {expr {$name in $only ? $name : [continue]}}] : $all}]
}

# Sweep every device at every corner side by side, then sample the
# mismatch. Names of tables limit the build to them and leave the mismatch
# summary as it is.
proc tables::build {folder {only {}}} {
    file mkdir $folder
    set names [names $only]
    set runs {}
    foreach name $names {
        lassign [split $name .] device corner
        lappend runs [list [run_folder $folder $device $corner] sweep [sweep_deck $device $corner] [sweep_outputs $device]]
    }
    if {![llength $only]} {
        foreach device [kit::device] {
            lappend runs [list [file join $folder run mismatch.$device] mismatch [mismatch_deck $device]]
        }
    }
    set start [clock milliseconds]
    puts "corbleed: sweeping [llength $names] tables[expr {[llength $only] ? "" : " and sampling the mismatch"}], [kit::cores] at a time"
    set logs [kit::run_all $runs]
    puts "corbleed: ran [llength $runs] ngspice runs in [since $start] s"

    set written {}
    foreach name $names {
        lassign [split $name .] device corner
        lappend written [finish_one $folder $device $corner]
        puts "corbleed: wrote [lindex $written end]"
    }
    if {![llength $only]} {
        lappend written [mismatch $folder [lrange $logs end-[expr {[llength [kit::device]] - 1}] end]]
        puts "corbleed: wrote [lindex $written end]"
    }
    return $written
}

# Read a table and check its form
proc tables::read {path} {
    variable columns
    variable cache
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    if {![file isfile $path]} {
        error "table $path is missing"
    }
    set handle [open $path]
    set lines [split [string trimright [::read $handle] \n] \n]
    close $handle

    if {[lindex $lines 1] ne [join $columns " "]} {
        error "table $path is garbled: its second line is not the header '[join $columns " "]'"
    }
    if {![regexp {^# end of table, (\d+) rows$} [lindex $lines end] -> count]} {
        error "table $path is truncated: its last line is not '# end of table, N rows'"
    }
    set body [lrange $lines 2 end-1]
    if {[llength $body] != $count} {
        error "table $path is truncated: it holds [llength $body] of $count rows"
    }

    # Group rows into curves of one finger width, length and VDS
    set curves {}
    set row 2
    foreach line $body {
        incr row
        if {[catch {numbers $line [llength $columns]} values]} {
            error "table $path, line $row: $values"
        }
        dict lappend curves [lrange $values 0 2] $values
    }

    # Every finger width and length must hold the same VDS values and curve lengths
    set shape {}
    set widths {}
    set lengths {}
    set drains {}
    dict for {key rows} $curves {
        lassign $key width length drain
        dict lappend shape [list $width $length] [list $drain [llength $rows]]
        dict set widths $width {}
        dict set lengths $length {}
        dict set drains $drain {}
    }
    set first [lindex [dict values $shape] 0]
    if {[dict size $shape] != [dict size $widths] * [dict size $lengths]} {
        error "table $path is not a whole grid: some finger width lacks some length"
    }
    dict for {key curve} $shape {
        if {$curve ne $first} {
            error "table $path is not a whole grid: finger width [lindex $key 0] um, length [lindex $key 1] um holds other VDS values or curve lengths"
        }
    }
    if {[llength $first] < 2 || [lindex $first 0 1] < 2} {
        error "table $path holds fewer than two VDS values or two VGS points"
    }
    set table [dict create path $path curves $curves widths [lsort -real [dict keys $widths]] \
                   lengths [lsort -real [dict keys $lengths]] vds [lsort -real [dict keys $drains]]]
    dict set cache $path $table
    return $table
}

# Forget the tables read so far
proc tables::forget {} {
    variable cache
    set cache {}
}

# Neighbours of x in a sorted grid, with weights
proc tables::bracket {grid x what} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$x < $low - 1e-9 || $x > $high + 1e-9} {
        error "$what $x lies outside the table's range of $low to $high"
    }
    for {set i 0} {$i < [llength $grid]} {incr i} {
        set value [lindex $grid $i]
        if {abs($value - $x) <= 1e-9} {
            return [list $value 1.0]
        }
        if {$value > $x} {
            set below [lindex $grid $i-1]
            set weight [expr {($x - $below) / ($value - $below)}]
            return [list $below [expr {1.0 - $weight}] $value $weight]
        }
    }
}

# Row of one curve where gm/ID equals the target, on the strong-inversion side of its peak
proc tables::at_gmid {target rows where} {
    set peak 0
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 5] > [lindex $rows $peak 5]} {
            set peak $i
        }
    }
    for {set i [expr {[llength $rows] - 2}]} {$i >= $peak} {incr i -1} {
        set upper [lindex $rows $i]
        set lower [lindex $rows $i+1]
        set a [lindex $upper 5]
        set b [lindex $lower 5]
        if {$a >= $target && $target >= $b && $a > $b} {
            set t [expr {($a - $target) / ($a - $b)}]
            return [lmap x $upper y $lower {expr {$x + $t * ($y - $x)}}]
        }
    }
    error "gm/ID of $target lies outside the table $where, which spans [format %.4g [lindex $rows end 5]] to [format %.4g [lindex $rows $peak 5]] 1/V"
}

# Weighted sum of rows
proc tables::blend {weighted} {
    set sum {}
    foreach {row weight} $weighted {
        if {![llength $sum]} {
            set sum [lmap x $row {expr {$weight * $x}}]
        } else {
            set sum [lmap s $sum x $row {expr {$s + $weight * $x}}]
        }
    }
    return $sum
}

# Row as a dict of column names
proc tables::named {row} {
    variable names
    set result {}
    foreach name $names value $row {
        dict set result $name $value
    }
    return $result
}

# Columns at a finger width, length, VDS and gm/ID, interpolated within one table
proc tables::lookup {folder device corner finger_width length vds gmid} {
    kit::device $device
    kit::corner $corner
    foreach {value what} [list $finger_width "finger width" $length "length" $vds "VDS" $gmid "gm/ID"] {
        if {![string is double -strict $value]} {
            error "$what must be a number, not '$value'"
        }
    }
    return [across $folder $device $corner $finger_width $length $vds [list tables::at_gmid $gmid]]
}

# Row picked by a command from each curve around a finger width, length
# and VDS, blended linearly. The command takes the rows and a description.
proc tables::across {folder device corner finger_width length vds pick} {
    variable grids
    set table [read [path $folder $device $corner]]

    # Refuse a length between the grid's where the device asks for it
    if {[dict exists $grids $device exact_lengths] && [dict get $grids $device exact_lengths]
            && [llength [bracket [dict get $table lengths] $length "length in um"]] > 2} {
        error "$device is looked up only at the lengths of its tables, [join [dict get $table lengths] {, }] um, not at $length um"
    }
    set weighted {}
    foreach {w ww} [bracket [dict get $table widths] $finger_width "finger width in um"] {
        foreach {l lw} [bracket [dict get $table lengths] $length "length in um"] {
            foreach {v vw} [bracket [dict get $table vds] $vds "VDS in V"] {
                set rows [dict get $table curves [list $w $l $v]]
                lappend weighted [{*}$pick $rows "of $device at $corner, Wf $w um, L $l um, VDS $v V"] \
                    [expr {$ww * $lw * $vw}]
            }
        }
    }
    return [named [blend $weighted]]
}

# Row of a curve at a VGS, linear between its two grid points
proc tables::curve_at {vgs rows where} {
    set first [lindex $rows 0 3]
    set step [expr {[lindex $rows 1 3] - $first}]
    set last [expr {[llength $rows] - 1}]
    set position [expr {($vgs - $first) / $step}]
    if {$position < -1e-6 || $position > $last + 1e-6} {
        error "VGS of $vgs V lies outside the table $where, which spans $first to [lindex $rows end 3] V"
    }
    set i [expr {min(max(int(floor($position)), 0), $last - 1)}]
    set t [expr {$position - $i}]
    return [lmap x [lindex $rows $i] y [lindex $rows $i+1] {expr {$x + $t * ($y - $x)}}]
}

# Interpolated row at a VGS, between finger widths, lengths and VDS
proc tables::at_vgs {folder device corner finger_width length vds vgs} {
    return [across $folder $device $corner $finger_width $length $vds [list tables::curve_at $vgs]]
}

# VGS at which a device carries a current per width, with VDS given or
# equal to VGS (a diode)
proc tables::vgs_for {folder device corner finger_width length vds current_per_width} {
    set low 0.0
    set high [lindex [grid $device vgs] 1]
    set diode [expr {$vds eq "vgs"}]
    set where "of $device at $corner, Wf $finger_width um, L $length um"
    set top [expr {[dict get [at_vgs $folder $device $corner $finger_width $length [expr {$diode ? $high : $vds}] $high] ID/W]}]
    if {$current_per_width > $top} {
        error "$current_per_width uA/um lies above the table $where, which reaches $top uA/um at VGS $high V"
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set drain [expr {$diode ? max($middle, 0.1) : $vds}]
        if {[dict get [at_vgs $folder $device $corner $finger_width $length $drain $middle] ID/W] < $current_per_width} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Grid value of a table equal to a number, or nothing
proc tables::on_grid {table grid value} {
    return [lindex [dict get $table $grid] [lsearch -real -exact [dict get $table $grid] $value]]
}

# Exact row of a grid point
proc tables::row {folder device corner finger_width length vds vgs} {
    set table [read [path $folder $device $corner]]
    set key {}
    foreach {value grid what} [list $finger_width widths "finger width" $length lengths length $vds vds VDS] {
        set point [on_grid $table $grid $value]
        if {$point eq ""} {
            error "$what $value is not a point of the table of $device at $corner"
        }
        lappend key $point
    }
    foreach candidate [dict get $table curves $key] {
        if {abs([lindex $candidate 3] - $vgs) < 1e-9} {
            return [named $candidate]
        }
    }
    error "VGS $vgs is not a point of the table of $device at $corner"
}

# Deck of the mismatch sample of one device
proc tables::mismatch_deck {device} {
    variable pairs
    variable areas
    set settings [kit::device $device]
    set instance [dict get $settings instance]
    set bias [expr {[dict get $settings polarity] * [grid $device bias]}]
    set lines [list "* corbleed mismatch sample of $device" [kit::header tt 1] \
                   "VD d 0 $bias" "VG g 0 $bias"]
    set prints {}
    set area 0
    foreach size $areas {
        incr area
        lassign $size w l
        for {set i 1} {$i <= $pairs} {incr i} {
            lappend lines "XA${area}_$i d g 0 0 $device w=${w}u l=${l}u" "XB${area}_$i d g 0 0 $device w=${w}u l=${l}u"
            lappend prints "let dvth${area}_$i = @n.xa${area}_$i.$instance\[vth\] - @n.xb${area}_$i.$instance\[vth\]" "print dvth${area}_$i"
        }
    }
    lappend lines ".control" "op" {*}$prints ".endc" ".end"
    return [join $lines \n]
}

# Kit's own threshold mismatch coefficient, in mV um per device
proc tables::kit_avt {device} {
    set family [lindex [split $device _] 1]
    set path [file join [kit::root] libs.tech ngspice models sg13g2_mos${family}_mismatch.lib]
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set name [string map {sg13_ sg13g2_} $device]_delvto_mm
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "$path holds no parameter $name"
    }
    return [expr {1000.0 * $value}]
}

# Sample standard deviation
proc tables::sigma {values} {
    set n [llength $values]
    if {$n < 2} {
        error "a standard deviation needs two values or more, not $n"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($n - 1))}]
}

# Write the mismatch summary from the logs of each device's sample
proc tables::mismatch {folder logs} {
    variable pairs
    variable areas
    variable mismatch_columns
    set lines [list "# Threshold mismatch at tt (mos_tt_mismatch, 27 C, seed 1), written by corbleed tables from $pairs pairs at each gate area. AVT is per device, sigma(dVTH) sqrt(W L) / sqrt(2)." \
                   [join $mismatch_columns " "]]
    foreach device [kit::device] log $logs {
        set values [kit::printed $log]
        set area 0
        foreach size $areas {
            incr area
            lassign $size w l
            set names {}
            for {set i 1} {$i <= $pairs} {incr i} {
                lappend names dvth${area}_$i
            }
            set differences [dict values [kit::expect $values $names "mismatch sample of $device"]]
            set spread [expr {1000.0 * [sigma $differences]}]
            set avt [expr {$spread * sqrt($w * $l) / sqrt(2.0)}]
            lappend lines [format "%s %g %g %g %d %.4g %.4g %.4g" $device $w $l [expr {$w * $l}] $pairs $spread $avt [kit_avt $device]]
        }
    }
    lappend lines "# end of table, [expr {[llength $lines] - 2}] rows"
    set path [file join $folder mismatch.tbl]
    set handle [open $path.partial w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.partial $path
    return $path
}

# Rows of the mismatch summary, each checked
proc tables::mismatch_rows {folder} {
    variable mismatch_columns
    set path [file join $folder mismatch.tbl]
    if {![file isfile $path]} {
        error "mismatch summary $path is missing"
    }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    if {[lindex $lines 1] ne [join $mismatch_columns " "] || ![regexp {^# end of table, (\d+) rows$} [lindex $lines end] -> count]
            || [llength $lines] != $count + 3} {
        error "mismatch summary $path is garbled or truncated"
    }
    set rows {}
    foreach line [lrange $lines 2 end-1] {
        if {[llength $line] != [llength $mismatch_columns]} {
            error "mismatch summary $path: '$line' is not [llength $mismatch_columns] values"
        }
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                error "mismatch summary $path: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    return $rows
}

# Mismatch coefficient of a device in mV um, from its largest sampled area
proc tables::avt {folder device} {
    set best {}
    foreach row [mismatch_rows $folder] {
        if {[lindex $row 0] eq $device && (![llength $best] || [lindex $row 3] > [lindex $best 3])} {
            set best $row
        }
    }
    if {![llength $best]} {
        error "mismatch summary in $folder holds no row of $device"
    }
    return [lindex $best 6]
}

package provide corbleed::tables 0.1

# Kit models and ngspice runs

namespace eval kit {
    variable kit ihp-sg13g2

    # Characterisation corners: model section and temperature
    variable corners {
        tt      {process tt temp 27}
        ss      {process ss temp 27}
        ff      {process ff temp 27}
        tt_cold {process tt temp -40}
        tt_hot  {process tt temp 85}
    }

    # Transistors and the PSP instance inside each kit subcircuit
    variable devices {
        sg13_lv_nmos {instance nsg13_lv_nmos polarity 1}
        sg13_lv_pmos {instance nsg13_lv_pmos polarity -1}
        sg13_hv_nmos {instance nsg13_hv_nmos polarity 1}
        sg13_hv_pmos {instance nsg13_hv_pmos polarity -1}
    }

    # Log lines that make a run worthless, whatever its exit status
    variable failures {
        {^\s*(Error|ERROR|Fatal|FATAL)\b}
        {^\s*error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such (vector|command|parameter)}
        {is not available or has zero length}
        {could not find a valid modelname}
        {Unable to open}
        {Too (few|many) parameters for subcircuit}
        {Unknown (subckt|model)}
    }
}

# Kit folder under PDK_ROOT
proc kit::root {} {
    variable kit
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set folder [file join $root $kit]
    if {$root eq "" || ![file isdirectory [file join $folder libs.tech ngspice models]]} {
        error "kit '$kit' is not installed under PDK_ROOT ('$root')"
    }
    return $folder
}

# Names of a kind, or one entry's settings
proc kit::entry {kind {name ""}} {
    variable $kind
    set table [set $kind]
    if {$name eq ""} {
        return [dict keys $table]
    }
    if {![dict exists $table $name]} {
        error "unknown [string trimright $kind s] '$name': corbleed knows [join [dict keys $table] {, }]"
    }
    return [dict get $table $name]
}

# Corner names, or one corner's settings
proc kit::corner {{name ""}} {
    return [entry corners $name]
}

# Device names, or one device's settings
proc kit::device {{name ""}} {
    return [entry devices $name]
}

# Model lines of a process corner, loaded as signoff loads them
proc kit::models {process {mismatch 0}} {
    set folder [file join [root] libs.tech ngspice models]
    set end [expr {$mismatch ? "_mismatch" : ""}]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines {}
    foreach {file section} [list MOSlv mos_$process$end MOShv mos_$process$end RES res_typ$end \
                                CAP cap_typ$end HBT hbt_typ$end DIO dio_$diode] {
        lappend lines ".lib [file join $folder corner$file.lib] $section"
    }
    lappend lines ".include [file join $folder sg13g2_bondpad.lib]"
    return $lines
}

# Deck header for a corner: models, seed and temperature
proc kit::header {corner {seed ""}} {
    set settings [corner $corner]
    set lines [models [dict get $settings process] [expr {$seed ne ""}]]
    lappend lines ".option seed=[expr {$seed eq "" ? 1 : $seed}]" ".temp [dict get $settings temp]"
    return [join $lines \n]
}

# Start-up file of ngspice: one thread, the kit's compiled models and any
# other compiled models
proc kit::spiceinit {folder {models {}}} {
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach path [concat [lsort [glob -nocomplain -directory [file join [root] libs.tech ngspice osdi] *.osdi]] $models] {
        lappend lines "osdi $path"
    }
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

# Deck of a bench with lines put under its title, such as models and a netlist
proc kit::bench_deck {bench under {what bench}} {
    if {![file isfile $bench]} {
        error "$what $bench is missing"
    }
    set handle [open $bench]
    set lines [split [read $handle] \n]
    close $handle
    return [join [list [lindex $lines 0] $under {*}[lrange $lines 1 end]] \n]
}

# Lines of a log that make its results worthless
proc kit::errors {text} {
    variable failures
    set found {}
    foreach line [split $text \n] {
        foreach pattern $failures {
            if {[regexp -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Cores that runs may take side by side, as nproc gives them. nproc also
# obeys OMP_NUM_THREADS, which signoff sets to 1 for its own runs, so the
# count is taken without it; the CPU affinity still bounds it.
proc kit::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Write a deck and its start-up file into its own folder
proc kit::prepare {folder name text outputs models} {
    file mkdir $folder
    spiceinit $folder $models
    foreach output $outputs {
        file delete -force [file join $folder $output]
    }
    set handle [open [file join $folder $name.sp] w]
    puts $handle $text
    close $handle
}

# Start ngspice on a prepared deck inside its folder, with the folder's own
# start-up file; returns the channel that reaches end of file when it ends
proc kit::start {folder name} {
    set command {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1}
    set channel [open |[list env SPICE_USERINIT_DIR=[file normalize $folder] PDK=ihp-sg13g2 \
                            sh -c $command sh $folder $name] r]
    fconfigure $channel -blocking 0
    return $channel
}

# Judge a finished run by its exit, its log and its outputs; returns the log
proc kit::judge {folder name outputs status message} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    if {![file exists $log]} {
        error "ngspice did not start for $deck: $message"
    }
    set handle [open $log]
    set logged [read $handle]
    close $handle
    set found [errors $logged]
    if {[llength $found]} {
        error "ngspice failed on $deck: [lindex $found 0] (see $log)"
    }
    if {$status} {
        error "ngspice exited with an error on $deck (see $log)"
    }
    foreach output $outputs {
        set path [file join $folder $output]
        if {![file exists $path] || [file size $path] == 0} {
            error "ngspice wrote no $output for $deck (see $log)"
        }
    }
    return $logged
}

# Note the end of a run on its channel
proc kit::ended {channel index} {
    variable ended
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set ended [list $index $status $message]
}

# Run decks side by side, each in its own folder with one thread, at most
# one for each core. Each run is {folder name text ?outputs?}. Returns their
# logs in order, once all have ended, and fails on the first that failed.
proc kit::run_all {runs {models {}}} {
    variable ended
    foreach run $runs {
        lassign $run folder name text outputs
        prepare $folder $name $text $outputs $models
    }
    set limit [cores]
    set results [lrepeat [llength $runs] {}]
    set next 0
    set running 0
    while {$next < [llength $runs] || $running} {
        while {$running < $limit && $next < [llength $runs]} {
            lassign [lindex $runs $next] folder name
            if {[catch {start $folder $name} channel]} {
                lset results $next [list 1 $channel]
            } else {
                fileevent $channel readable [list kit::ended $channel $next]
                incr running
            }
            incr next
        }
        if {$running} {
            vwait kit::ended
            lassign $ended index status message
            lset results $index [list $status $message]
            incr running -1
        }
    }
    set logs {}
    foreach run $runs result $results {
        lassign $run folder name text outputs
        lappend logs [judge $folder $name $outputs {*}$result]
    }
    return $logs
}

# Run a deck in its own folder and judge it by its log and its outputs
proc kit::run {folder name text {outputs {}} {models {}}} {
    return [lindex [run_all [list [list $folder $name $text $outputs]] $models] 0]
}

# Named finite values that a log printed as 'name = number'
proc kit::printed {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]
                && ![catch {expr {abs($value) < 1e300}} finite] && $finite} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# Values that a step expects, each present and numeric
proc kit::expect {values names where} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$where: ngspice printed no value of $name"
        }
        dict set result $name [dict get $values $name]
    }
    return $result
}

package provide corbleed::kit 0.1

# Bench decks of the tests

# Run ngspice with one thread
set handle [open [file join $scratch .spiceinit] w]
puts $handle "set num_threads=1"
close $handle

# Write a bench of the block in bench_folder with lines after its title,
# lines at the end of its control section and parameter overrides
# The overrides go just before .end, after the deck's own .param lines,
# because ngspice keeps the last value of a parameter.
proc deck {bench head {parameters {}} {control {}}} {
    global root bench_folder
    set handle [open [file join $root benches $bench_folder $bench.sp]]
    set lines [split [string trimright [read $handle]] \n]
    close $handle

    # Place the control lines before .endc and the overrides before .end
    set endc [lsearch -exact $lines .endc]
    set overrides {}
    foreach {key value} $parameters {
        lappend overrides ".param $key=$value"
    }
    set body [concat [lrange $lines 1 $endc-1] $control [lrange $lines $endc end-1] $overrides [lrange $lines end end]]
    return [join [list [lindex $lines 0] {*}$head {*}$body] \n]
}

# Run a bench on synthetic cells and return its log
proc logged {bench cell {parameters {}} {control {}}} {
    global cases scratch
    set path [file join $scratch $bench.sp]
    set handle [open $path w]
    puts $handle [deck $bench [list ".include [file join $cases $cell]"] $parameters $control]
    close $handle

    set log [exec env SPICE_USERINIT_DIR=$scratch ngspice -b $path 2>@1]
    if {[regexp -line {^\s*(Error|error:).*} $log error]} {
        error "ngspice failed: $error"
    }
    return $log
}

# Run a bench on synthetic cells and return what it printed under name
proc reading {bench cell name {parameters {}}} {
    figure [logged $bench $cell $parameters] $name
}

# Agree within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Agree within an absolute tolerance
proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Value that a log printed under name
proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)" $log -> value]} {
        error "no line '$name = number' in the log"
    }
    return $value
}


# gm/ID charts of the device tables

namespace eval charts {
    # Finger width of the charted curves, and their VDS for each family of
    # devices, which the table's name gives
    variable finger_width 5.0
    variable vds {lv 0.6 hv 1.5}
}

# Data and gnuplot script of one table's chart, then the PNG
proc charts::draw {table_path output} {
    variable finger_width
    set table [tables::read $table_path]
    set name [file rootname [file tail $table_path]]
    set family [expr {[string match *_hv_* $name] ? "hv" : "lv"}]
    set drain_vds [dict get $charts::vds $family]
    file mkdir [file dirname $output]
    set base [file rootname $output]

    # Write one block of gm/ID, ID/W and fT for each length
    set blocks {}
    set width [tables::on_grid $table widths $finger_width]
    set drain [tables::on_grid $table vds $drain_vds]
    if {$width eq "" || $drain eq ""} {
        error "table $table_path holds no curves at a finger width of $finger_width um and VDS $drain_vds V"
    }
    foreach length [dict get $table lengths] {
        set lines [lmap row [dict get $table curves [list $width $length $drain]] {
            format "%.6g %.6g %.6g" [lindex $row 5] [lindex $row 4] [lindex $row 6]
        }]
        lappend blocks [join $lines \n]
    }
    set handle [open $base.dat w]
    puts $handle [join $blocks "\n\n\n"]
    close $handle

    set titles [join [lmap length [dict get $table lengths] {format "L=%gum" $length}] " "]
    set script [join [list \
        "set terminal pngcairo size 1200,500 font ',10'" \
        "set output '$output'" \
        "set termoption noenhanced" \
        "set linetype 9 lc rgb 'black' dt 2" "set linetype 10 lc rgb 'gray40' dt 2" \
        "titles = '$titles'" \
        "set multiplot layout 1,2 title '$name, Wf $finger_width um, VDS $drain_vds V'" \
        "set grid" "set logscale y" "set format y '%g'" "set xlabel 'gm/ID (1/V)'" "set key outside right" \
        "set ylabel 'ID/W (uA/um)'" \
        "plot for \[i=0:[expr {[llength $blocks] - 1}]\] '$base.dat' index i using 1:2 with lines lt (i + 1) title word(titles, i+1)" \
        "set ylabel 'fT (GHz)'" \
        "plot for \[i=0:[expr {[llength $blocks] - 1}]\] '$base.dat' index i using 1:3 with lines lt (i + 1) title word(titles, i+1)" \
        "unset multiplot"] \n]
    return [plot $base $script $output]
}

# Run a gnuplot script beside its data and check the PNG it writes
proc charts::plot {base script output} {
    set handle [open $base.gp w]
    puts $handle $script
    close $handle
    file delete $output
    if {[catch {exec gnuplot $base.gp 2>@1} message]} {
        error "gnuplot failed on $base.gp: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    return $output
}

# Charts of every table
proc charts::draw_all {tables folder} {
    set written {}
    foreach device [kit::device] {
        foreach corner [kit::corner] {
            lappend written [draw [tables::path $tables $device $corner] [file join $folder $device.$corner.png]]
        }
    }
    return $written
}

package provide corbleed::charts 0.1

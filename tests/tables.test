# Tests of the device tables, their lookup and their check

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {kit tables check_tables charts} {
    source [file join $root corbleed lib $library.tcl]
}
set cases [file join $root tests cases]
set scratch [makeDirectory tables_scratch]

# Small table whose every column is linear in Wf, L, VDS and VGS, so that
# any interpolation can be worked out by hand. gm/ID falls from 20 to 5 1/V.
proc small_table {} {
    set lines [list "# Small table of the tests" [join $tables::columns " "]]
    set count 0
    foreach w {1 5} {
        foreach l {0.13 1} {
            foreach v {0.6 1.2} {
                foreach g {0.2 0.4 0.6 0.8} gmid {20 15 10 5} {
                    lappend lines [format "%g %g %g %g %g %g %g %g %g %g %g %g %g" $w $l $v $g \
                        [expr {100 * $g + 10 * $l + $v + $w}] $gmid [expr {2 * $g + $l}] [expr {$v + $w}] \
                        [expr {1 + $l}] [expr {0.5 * $w}] [expr {0.7 + $v}] [expr {0.2 + $g}] [expr {0.3 + 0.1 * $l}]]
                    incr count
                }
            }
        }
    }
    lappend lines "# end of table, $count rows"
    return $lines
}

# Write a table of the given lines as DEVICE.CORNER.tbl in its own folder
proc table_folder {name lines {device sg13_lv_nmos} {corner tt}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set handle [open [file join $folder $device.$corner.tbl] w]
    puts $handle [join $lines \n]
    close $handle
    tables::forget
    return $folder
}

# Run the command line tool
proc corbleed {args} {
    global root
    set status [catch {exec tclsh [file join $root corbleed corbleed] {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code $output]
}

# Round a value for comparison
proc rounded {value} {
    format %.6g $value
}

test tables-1.1 {lookup interpolates every dimension as the hand calculation does} -body {
    # Hand value: gm/ID 12.5 lies halfway from 15 to 10, so VGS = 0.5 V on every
    # curve, and ID/W = 100 * 0.5 + 10 * 0.565 + 0.9 + 3 = 59.55 uA/um.
    set folder [table_folder small [small_table]]
    set row [tables::lookup $folder sg13_lv_nmos tt 3.0 0.565 0.9 12.5]
    lmap name {VGS ID/W fT gds/W Cgd/W} {rounded [dict get $row $name]}
} -result {0.5 59.55 1.565 3.9 1.5}

test tables-1.2 {lookup at a grid point returns that point's row} -body {
    set folder [table_folder small [small_table]]
    set row [tables::lookup $folder sg13_lv_nmos tt 5 1 1.2 10]
    lmap name {Wf L VDS VGS ID/W gm/ID} {rounded [dict get $row $name]}
} -result {5 1 1.2 0.6 76.2 10}

test tables-2.1 {a length past the table is an error, never an extrapolation} -body {
    tables::lookup [table_folder small [small_table]] sg13_lv_nmos tt 3 2.5 0.9 12
} -returnCodes error -result {length in um 2.5 lies outside the table's range of 0.13 to 1.0}

test tables-2.2 {a VDS past the table is an error} -body {
    tables::lookup [table_folder small [small_table]] sg13_lv_nmos tt 3 0.5 1.3 12
} -returnCodes error -result {VDS in V 1.3 lies outside the table's range of 0.6 to 1.2}

test tables-2.3 {a gm/ID above the table's is an error} -body {
    tables::lookup [table_folder small [small_table]] sg13_lv_nmos tt 3 0.5 0.9 20.01
} -returnCodes error -match glob -result {gm/ID of 20.01 lies outside the table of sg13_lv_nmos at tt, *, which spans 5 to 20 1/V}

test tables-2.4 {a gm/ID below the table's is an error} -body {
    tables::lookup [table_folder small [small_table]] sg13_lv_nmos tt 3 0.5 0.9 4.99
} -returnCodes error -match glob -result {gm/ID of 4.99 lies outside the table*}

test tables-2.5 {a finger width past the table is an error} -body {
    tables::lookup [table_folder small [small_table]] sg13_lv_nmos tt 0.5 0.5 0.9 12
} -returnCodes error -result {finger width in um 0.5 lies outside the table's range of 1.0 to 5.0}

test tables-2.6 {a request that is not a number is an error} -body {
    tables::lookup [table_folder small [small_table]] sg13_lv_nmos tt 3 long 0.9 12
} -returnCodes error -result {length must be a number, not 'long'}

test tables-2.7 {an unknown corner is an error} -body {
    tables::lookup [table_folder small [small_table]] sg13_lv_nmos nokit 3 0.5 0.9 12
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test tables-3.1 {a missing table is an error} -body {
    tables::forget
    tables::lookup [file join $scratch absent] sg13_lv_nmos tt 3 0.5 0.9 12
} -returnCodes error -match glob -result {table */absent/sg13_lv_nmos.tt.tbl is missing}

test tables-3.2 {a table cut short is an error} -body {
    tables::lookup [table_folder cut [lrange [small_table] 0 end-5]] sg13_lv_nmos tt 3 0.5 0.9 12
} -returnCodes error -match glob -result {table * is truncated: its last line is not '# end of table, N rows'}

test tables-3.3 {a table that lost rows but kept its last line is an error} -body {
    set lines [small_table]
    tables::lookup [table_folder lost [lreplace $lines 5 6]] sg13_lv_nmos tt 3 0.5 0.9 12
} -returnCodes error -match glob -result {table * is truncated: it holds 30 of 32 rows}

test tables-3.4 {a garbled table is an error} -body {
    set handle [open [file join $cases table_garbled.tbl]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    tables::lookup [table_folder garbled $lines] sg13_lv_nmos tt 3 0.5 0.9 12
} -returnCodes error -match glob -result {table * is garbled: its second line is not the header *}

test tables-3.5 {a word among the numbers is an error} -body {
    set lines [small_table]
    lset lines 7 [lreplace [lindex $lines 7] 3 3 zero]
    tables::lookup [table_folder word $lines] sg13_lv_nmos tt 3 0.5 0.9 12
} -returnCodes error -match glob -result {table *, line 8: '* zero *' is not 13 numbers}

test tables-3.6 {an infinite entry is an error} -body {
    set lines [small_table]
    lset lines 7 [lreplace [lindex $lines 7] 4 4 inf]
    tables::lookup [table_folder infinite $lines] sg13_lv_nmos tt 3 0.5 0.9 12
} -returnCodes error -match glob -result {table *, line 8: * holds a number that is not finite}

test tables-3.7 {a table that lacks one curve is not a whole grid} -body {
    set lines [small_table]
    set kept [lrange $lines 0 5]
    foreach line [lrange $lines 6 end-1] {
        if {[lrange $line 0 2] ne {1 1 1.2}} {
            lappend kept $line
        }
    }
    lappend kept "# end of table, [expr {[llength $kept] - 2}] rows"
    tables::lookup [table_folder holed $kept] sg13_lv_nmos tt 3 0.5 0.9 12
} -returnCodes error -match glob -result {table * is not a whole grid: *}

test tables-4.1 {an ngspice log with an error is a failure} -body {
    set handle [open [file join $cases ngspice_error_log.txt]]
    set text [read $handle]
    close $handle
    kit::errors $text
} -result {{Error: no such parameter nonesuch.} {Error: no such vector @n.xm1.nsg13_lv_nmos[nonesuch]}}

test tables-4.2 {ngspice that prints an error but exits 0 fails the run} -body {
    set deck "* exit 0 after an error\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end"
    list [catch {kit::run [file join $scratch exit0] exit0 $deck} message] [string match "ngspice failed on *vector nowhere is not available*" $message] \
        [catch {exec ngspice -b [file join $scratch exit0 exit0.sp] >& /dev/null}]
} -result {1 1 0}

test tables-4.3 {a run that lacks an expected output fails} -body {
    set deck "* no output\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end"
    kit::run [file join $scratch nooutput] nooutput $deck {sweep_1_1.dat}
} -returnCodes error -match glob -result {ngspice wrote no sweep_1_1.dat for *}

test tables-4.4 {a value that a step expects and ngspice did not print is an error} -body {
    kit::expect [kit::printed "id = 1.5e-04\ngm = nan\n"] {id gm} "probe x"
} -returnCodes error -result {probe x: ngspice printed no value of gm}

test tables-4.5 {a sweep output with a garbled line is an error} -body {
    set path [file join $scratch garbled_sweep.dat]
    set handle [open $path w]
    puts $handle " v-sweep vds idw gmid ft gdsw cggw cgdw cddw cdgw vth"
    puts $handle " 0 0.1 1 2 3 4 5 6 7 8 9"
    puts $handle " 0.005 0.1 1 2 3 4 5 6 7 8"
    close $handle
    tables::lines $path 5 0.13
} -returnCodes error -match glob -result {*garbled_sweep.dat: ' 0.005 0.1 1 2 3 4 5 6 7 8' is not 11 numbers}

test tables-5.1 {a gm/ID error of 2.99 % passes} -body {
    tablecheck::within gm/ID [tablecheck::error_of 10.299 10.0]
} -result 1

test tables-5.2 {a gm/ID error of 3.01 % fails} -body {
    tablecheck::within gm/ID [tablecheck::error_of 10.301 10.0]
} -result 0

test tables-5.3 {a gm/ID error of -3.01 % fails} -body {
    tablecheck::within gm/ID [tablecheck::error_of 9.699 10.0]
} -result 0

test tables-5.4 {an ID/W error of 4.99 % passes} -body {
    tablecheck::within ID/W [tablecheck::error_of 10.499 10.0]
} -result 1

test tables-5.5 {an ID/W error of 5.01 % fails} -body {
    tablecheck::within ID/W [tablecheck::error_of 10.501 10.0]
} -result 0

test tables-5.6 {an ID/W error of -5.01 % fails} -body {
    tablecheck::within ID/W [tablecheck::error_of 9.499 10.0]
} -result 0

test tables-5.7 {an fT error of 15.01 % fails} -body {
    tablecheck::within fT [tablecheck::error_of 11.501 10.0]
} -result 0

test tables-5.10 {an fT error of -15.01 % fails} -body {
    tablecheck::within fT [tablecheck::error_of 8.499 10.0]
} -result 0

test tables-5.11 {a Cgg/W error of 2.99 % passes and of 3.01 % fails} -body {
    list [tablecheck::within Cgg/W [tablecheck::error_of 10.299 10.0]] [tablecheck::within Cgg/W [tablecheck::error_of 10.301 10.0]]
} -result {1 0}

test tables-5.8 {a mismatch coefficient 30.01 % over the kit's fails} -body {
    tablecheck::within AVT [tablecheck::error_of 5.0704 3.9]
} -result 0

test tables-5.9 {a non-numeric value to compare is an error} -body {
    tablecheck::error_of 1.0 nan?
} -returnCodes error -match glob -result {a value to compare is not a number*}

test tables-6.1 {the worst point is the greater error, greater one last} -body {
    dict get [tablecheck::worst {{point a error 0.010} {point b error -0.025}}] point
} -result b

test tables-6.2 {the worst point is the greater error, greater one first} -body {
    dict get [tablecheck::worst {{point b error -0.025} {point a error 0.010}}] point
} -result b

test tables-6.3 {no points give no worst} -body {
    tablecheck::worst {}
} -returnCodes error -result {no results to pick the worst from}

test tables-7.1 {a probe point without its gm/ID is an error} -body {
    set path [file join $scratch probes_short.tcl]
    set handle [open $path w]
    puts $handle "{name p kind probe device sg13_lv_nmos corner tt length 0.5 vds 0.6 finger_width 5 fingers 2}"
    close $handle
    tablecheck::points $path
} -returnCodes error -match glob -result {probe file *: point 'probe p' has no gmid}

test tables-7.2 {a missing probe file is an error} -body {
    tablecheck::points [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {probe file * is missing}

test tables-7.3 {check-tables on a folder without tables fails and names the missing tables} -body {
    lassign [corbleed check-tables -t [file join $scratch empty]] code output
    list $code [regexp {MISS table sg13_lv_pmos.ss: table .* is missing} $output] [regexp {check-tables: FAIL, 61 misses} $output]
} -result {1 1 1}

test tables-7.4 {a garbled mismatch summary is an error} -body {
    set folder [file join $scratch mismatch_garbled]
    file mkdir $folder
    set handle [open [file join $folder mismatch.tbl] w]
    puts $handle "# Threshold mismatch\ndevice W(um) L(um) area(um2) pairs sigma_dVTH(mV) AVT(mV*um) kit_AVT(mV*um)\nsg13_lv_nmos 1 1 1 40 6.3 4.4\n# end of table, 1 rows"
    close $handle
    tablecheck::mismatch $folder
} -returnCodes error -match glob -result {mismatch summary *: 'sg13_lv_nmos 1 1 1 40 6.3 4.4' is not 8 values}

test tables-7.5 {the pooled mismatch coefficient is the RMS of both areas, against the kit's} -body {
    # Hand value: sqrt((3^2 + 4^2) / 2) = 3.5355 mV um against 3.9, -9.35 %
    set folder [file join $scratch mismatch_pooled]
    file mkdir $folder
    set handle [open [file join $folder mismatch.tbl] w]
    puts $handle "# Threshold mismatch\ndevice W(um) L(um) area(um2) pairs sigma_dVTH(mV) AVT(mV*um) kit_AVT(mV*um)"
    puts $handle "sg13_lv_nmos 1 1 1 40 4.24 3 3.9\nsg13_lv_nmos 5 2 10 40 1.79 4 3.9\n# end of table, 2 rows"
    close $handle
    set result [lindex [tablecheck::mismatch $folder] 0]
    list [rounded [dict get $result table]] [format %.2f [expr {100 * [dict get $result error]}]] [dict get $result pass]
} -result {3.53553 -9.35 1}

test tables-8.1 {the sample standard deviation matches the hand value} -body {
    # Hand value: values 1, 2, 3, 4 have mean 2.5 and sum of squares 5, so sqrt(5/3)
    rounded [tables::sigma {1 2 3 4}]
} -result [rounded [expr {sqrt(5.0 / 3)}]]

test tables-8.2 {the kit's own mismatch parameters are read} -body {
    list [tables::kit_avt sg13_lv_nmos] [tables::kit_avt sg13_lv_pmos]
} -result {3.9 2.2}

test tables-9.1 {a chart is drawn as a PNG} -body {
    set folder [table_folder chart [small_table]]
    set path [charts::draw [file join $folder sg13_lv_nmos.tt.tbl] [file join $scratch chart sg13_lv_nmos.tt.png]]
    set handle [open $path rb]
    set head [read $handle 8]
    close $handle
    expr {$head eq "\x89PNG\r\n\x1a\n"}
} -result 1

test tables-9.2 {a chart of a table without the charted curves is an error} -body {
    set folder [table_folder nochart [small_table]]
    set saved $charts::vds
    set charts::vds {lv 0.3 hv 0.3}
    catch {charts::draw [file join $folder sg13_lv_nmos.tt.tbl] [file join $scratch nochart.png]} message
    set charts::vds $saved
    set message
} -match glob -result {table * holds no curves at a finger width of 5.0 um and VDS 0.3 V}

# Table dict of rows given as {Wf L VDS VGS ID/W gm/ID fT}, the other columns filled
proc row_table {rows} {
    set curves {}
    foreach row $rows {
        dict lappend curves [lrange $row 0 2] [concat $row {1 1.0 0.5 0.7 0.2 0.3}]
    }
    return [dict create curves $curves]
}

test tables-10.1 {fT from a row's gm/ID, ID/W and Cgg/W matches the hand value} -body {
    # Hand value: gm/W = 10 1/V x 100 uA/um = 1000 uS/um over Cgg/W = 1 fF/um
    # gives 1e9 / (2 pi) Hz per uS/fF, so fT = 1000 / (2 pi) = 159.155 GHz
    set result [tablecheck::consistency hand [row_table {{1 0.13 0.6 0.5 100 10 159.155}}]]
    list [rounded [dict get $result simulated]] [dict get $result pass] [dict get $result rows]
} -result {159.155 1 1}

test tables-10.2 {an fT 0.99 % off its row passes and 1.01 % off fails} -body {
    set exact [expr {1000 / (2 * acos(-1))}]
    lmap factor {1.0099 1.0101 0.9901 0.9899} {
        dict get [tablecheck::consistency edge [row_table [list [list 1 0.13 0.6 0.5 100 10 [expr {$factor * $exact}]]]]] pass
    }
} -result {1 0 1 0}

test tables-10.3 {the worst row is the greater error, greater one last} -body {
    set exact [expr {1000 / (2 * acos(-1))}]
    set result [tablecheck::consistency order [row_table [list [list 1 0.13 0.6 0.5 100 10 [expr {1.002 * $exact}]] \
                                                              [list 1 0.13 0.6 0.6 100 10 [expr {0.5 * $exact}]]]]]
    list [dict get $result row] [dict get $result pass]
} -result {{1 0.13 0.6 0.6} 0}

test tables-10.4 {the worst row is the greater error, greater one first} -body {
    set exact [expr {1000 / (2 * acos(-1))}]
    set result [tablecheck::consistency order [row_table [list [list 1 0.13 0.6 0.5 100 10 [expr {0.5 * $exact}]] \
                                                              [list 1 0.13 0.6 0.6 100 10 [expr {1.002 * $exact}]]]]]
    list [dict get $result row] [dict get $result pass]
} -result {{1 0.13 0.6 0.5} 0}

test tables-10.5 {a row whose gm/ID, ID/W and Cgg/W give no fT is an error} -body {
    tablecheck::consistency zero [row_table {{1 0.13 0.6 0.5 0 10 1.0}}]
} -returnCodes error -match glob -result {row at Wf 1 um, L 0.13 um, VDS 0.6 V, VGS 0.5 V gives an fT of zero*}

test tables-10.6 {a table without rows is an error} -body {
    tablecheck::consistency empty [dict create curves {}]
} -returnCodes error -result {the table holds no rows}

test tables-10.7 {check-tables limited to a table that is not corbleed's fails and names it} -body {
    lassign [corbleed check-tables -t [file join $scratch empty] -d sg13_lv_nmos.nokit] code output
    list $code [regexp {MISS check-tables could not run: 'sg13_lv_nmos.nokit' is not a table of corbleed} $output]
} -result {1 1}

# Copy of a built table with one column scaled, in a folder of its own
proc scaled_table {name device corner column factor} {
    global root scratch
    set source [file join $root build tables $device.$corner.tbl]
    if {![file isfile $source]} {
        error "built table $source is missing: run make tables first"
    }
    set index [expr {[lsearch -exact $tables::names $column] + 1}]
    if {!$index} {
        error "no column $column"
    }
    set folder [file join $scratch scaled $name]
    file mkdir $folder
    exec awk -v column=$index -v factor=$factor \
        {NR <= 2 || /^#/ {print; next} {$column = sprintf("%.6g", $column * factor); print}} \
        $source > [file join $folder $device.$corner.tbl]
    return $folder
}

# Cases of a random draw at review (seed 777): one column of one table
# scaled by 2 or 0.5, each of which check-tables must catch on that column
set draws {
    11.1 sg13_lv_nmos tt_cold Cdg/W 0.5 {Cdg/W}
    11.2 sg13_lv_pmos ff VTH 2 {VTH}
    11.3 sg13_lv_pmos tt_hot VTH 0.5 {VTH}
    11.4 sg13_lv_pmos tt gm/ID 2 {gm/ID|fT row}
    11.5 sg13_lv_pmos tt ID/W 0.5 {ID/W|fT row}
    11.6 sg13_lv_pmos tt_hot Cgg/W 2 {Cgg/W|fT row}
    11.7 sg13_lv_nmos ff VTH 2 {VTH}
    11.8 sg13_lv_pmos tt_hot ID/W 0.5 {ID/W|fT row}
    11.9 sg13_lv_nmos tt_hot VTH 2 {VTH}
    11.10 sg13_lv_pmos tt_cold gm/ID 0.5 {gm/ID|fT row}
}
foreach {number device corner column factor caught} $draws {
    test tables-$number "check-tables fails on $column of $device at $corner scaled by $factor" -body {
        set folder [scaled_table $number $device $corner $column $factor]
        lassign [corbleed check-tables -t $folder -d $device.$corner] code output
        set misses [regexp -all -inline -line {^MISS .*$} $output]
        list $code [expr {[llength [lsearch -all -regexp $misses "^MISS ($caught)( at|\\M)"]] > 0}]
    } -result {1 1}
}

# hv cases: one column of one hv table scaled by 2 or 0.5, each of which
# check-tables must catch on that column
set hv_draws {
    11.11 sg13_hv_nmos tt Cgd/W 2 {Cgd/W}
    11.12 sg13_hv_pmos ss gds/W 0.5 {gds/W}
    11.13 sg13_hv_nmos tt_cold VTH 0.5 {VTH}
    11.14 sg13_hv_pmos tt_hot Cdd/W 2 {Cdd/W}
    11.15 sg13_hv_nmos ff ID/W 0.5 {ID/W|fT row}
    11.16 sg13_hv_pmos tt_cold Cdg/W 0.5 {Cdg/W}
}
foreach {number device corner column factor caught} $hv_draws {
    test tables-$number "check-tables fails on $column of $device at $corner scaled by $factor" -body {
        set folder [scaled_table $number $device $corner $column $factor]
        lassign [corbleed check-tables -t $folder -d $device.$corner] code output
        set misses [regexp -all -inline -line {^MISS .*$} $output]
        list $code [expr {[llength [lsearch -all -regexp $misses "^MISS ($caught)( at|\\M)"]] > 0}]
    } -result {1 1}
}

# Probe point of the probe file by name
proc probe_point {name} {
    global cases
    foreach point [tablecheck::points [file join $cases table_probes.tcl]] {
        if {[dict get $point name] eq $name} {
            return $point
        }
    }
    error "no probe point $name"
}

# Error of one figure of a probe against a folder of tables
proc probe_error {folder name figure} {
    global scratch
    set point [probe_point $name]
    tables::forget
    foreach result [tablecheck::probe $folder [file join $scratch probe_runs] $point] {
        if {[dict get $result figure] eq $figure} {
            return [list [dict get $result error] [dict get $result pass]]
        }
    }
    error "probe $name gave no $figure"
}

# hv probes just past and just inside each tolerance, in both directions.
# The column is scaled so that the probe's error, which is the scale times
# one plus its clean error less one, lands 0.1 % past or inside the
# tolerance, whatever the clean error is.
set built [file join $root build tables]
set hv_probes {
    12.1 hvcasc sg13_hv_nmos tt gm/ID 0.03
    12.2 hvpslow sg13_hv_pmos ss gm/ID 0.03
    12.3 hvswitch sg13_hv_nmos ff ID/W 0.05
    12.4 hvphot sg13_hv_pmos tt_hot ID/W 0.05
}
foreach {number name device corner figure tolerance} $hv_probes {
    test tables-$number "hv probe $name: $figure 0.1 % past its tolerance fails and 0.1 % inside passes, both ways" -body {
        lassign [probe_error $built $name $figure] clean
        set verdicts {}
        foreach {sign margin} {1 0.001 1 -0.001 -1 0.001 -1 -0.001} {
            set target [expr {$sign * ($tolerance + $margin)}]
            set factor [expr {(1.0 + $target) / (1.0 + $clean)}]
            set folder [scaled_table $number.[llength $verdicts] $device $corner $figure $factor]
            lassign [probe_error $folder $name $figure] error pass
            puts "tables-$number: $name $figure scaled by [format %.5f $factor], error [format %+.3f%% [expr {100 * $error}]]"
            lappend verdicts $pass
        }
        set verdicts
    } -result {0 1 0 1}
}

test tables-12.5 {a missing hv table fails check-tables and names it, while its neighbour passes} -body {
    set folder [file join $scratch hv_missing]
    file mkdir $folder
    file copy -force [file join $built sg13_hv_pmos.tt.tbl] $folder
    lassign [corbleed check-tables -t $folder -d sg13_hv_pmos.tt,sg13_hv_pmos.ss] code output
    list $code [regexp {MISS table sg13_hv_pmos.ss: table .* is missing} $output] \
        [regexp {MISS gm/ID at probe hvpslow: the table of sg13_hv_pmos at ss is missing} $output] \
        [regexp -line {^MISS.*hvbleed} $output] [regexp {check-tables: FAIL, 3 misses} $output]
} -result {1 1 1 0 1}

# Write a list of table misses of the given lines in the scratch folder
proc misses_file {name lines} {
    global scratch
    set path [file join $scratch $name.txt]
    set handle [open $path w]
    puts $handle [join [linsert $lines 0 "# List of the tests"] \n]
    close $handle
    return $path
}

test tables-13.1 {a list of table misses is read as point and figure, error and reason} -body {
    set path [misses_file listed {"hvncoldx Cdg/W +6.72 reason of the test"}]
    tablecheck::listed_misses $path [tablecheck::points [file join $cases table_probes.tcl]]
} -result {{hvncoldx Cdg/W} {error +6.72 reason {reason of the test}}}

test tables-13.2 {a garbled line of the list of table misses is an error} -body {
    set path [misses_file garbled {"hvncoldx Cdg/W six reason"}]
    tablecheck::listed_misses $path [tablecheck::points [file join $cases table_probes.tcl]]
} -returnCodes error -match glob -result {*line 2: 'hvncoldx Cdg/W six reason' is not a point, a figure, an error in percent and a reason}

test tables-13.3 {a listed point that the probe file lacks is an error} -body {
    set path [misses_file unknown {"hvnowhere Cdg/W +6.72 reason"}]
    tablecheck::listed_misses $path [tablecheck::points [file join $cases table_probes.tcl]]
} -returnCodes error -match glob -result {*hvnowhere is no point of the probe file}

test tables-13.4 {a listed figure that check-tables lacks is an error} -body {
    set path [misses_file figure {"hvncoldx Cdx/W +6.72 reason"}]
    tablecheck::listed_misses $path [tablecheck::points [file join $cases table_probes.tcl]]
} -returnCodes error -match glob -result {*Cdx/W is no figure of check-tables}

test tables-13.5 {a miss listed twice is an error} -body {
    set path [misses_file twice {"hvncoldx Cdg/W +6.72 reason" "hvncoldx Cdg/W +6.70 reason"}]
    tablecheck::listed_misses $path [tablecheck::points [file join $cases table_probes.tcl]]
} -returnCodes error -match glob -result {*Cdg/W at hvncoldx is listed twice}

test tables-13.6 {a missing list of table misses is an error} -body {
    tablecheck::listed_misses [file join $scratch nolist.txt] {}
} -returnCodes error -match glob -result {list of table misses * is missing}

test tables-13.7 {a miss is its listed one within half a percentage point of its listed error, either way} -body {
    set listed [dict create {hvncoldx Cdg/W} {error 6.72 reason test}]
    lmap error {0.0721 0.0723 0.0623 0.0621 -0.0672} {
        tablecheck::is_listed $listed [dict create point hvncoldx figure Cdg/W error $error]
    }
} -result {1 0 1 0 0}

test tables-13.8 {check-tables passes with the listed misses of a table and prints them with their reasons} -body {
    lassign [corbleed check-tables -t $built -d sg13_hv_nmos.tt_cold] code output
    list $code [regexp -line {^listed miss Cdd/W at hvncoldx: .* error -4.\d\d%, PSP's} $output] \
        [regexp -line {^listed miss Cdg/W at hvncoldx: .* error \+6.\d\d%, PSP's} $output] \
        [regexp -line {^MISS} $output] [regexp {check-tables: PASS} $output]
} -result {0 1 1 0 1}

test tables-13.9 {an unlisted miss fails check-tables beside a listed one} -body {
    set path [misses_file partial {"hvncoldx Cdd/W -4.06 reason of the test"}]
    lassign [corbleed check-tables -t $built -d sg13_hv_nmos.tt_cold -m $path] code output
    list $code [regexp -line {^listed miss Cdd/W at hvncoldx} $output] [regexp -line {^MISS Cdg/W at hvncoldx} $output] \
        [regexp {check-tables: FAIL, 1 misses} $output]
} -result {1 1 1 1}

test tables-13.15 {a listed point that passes fails check-tables as a stale list} -body {
    set path [misses_file stale [list "hvncoldx Cdd/W -4.06 reason of the test" \
        "hvncoldx Cdg/W +6.72 reason of the test" "hvncoldx VTH +5.00 reason of the test"]]
    lassign [corbleed check-tables -t $built -d sg13_hv_nmos.tt_cold -m $path] code output
    list $code [regexp -line {^MISS listed miss VTH at hvncoldx passes, error [-+]\d\.\d\d% against its listed \+5\.00%, so the list is stale$} $output] \
        [regexp {check-tables: FAIL, 1 misses} $output]
} -result {1 1 1}

test tables-13.10 {a listed miss whose error moved fails check-tables} -body {
    set folder [scaled_table 13.10 sg13_hv_nmos tt_cold Cdg/W 0.5]
    lassign [corbleed check-tables -t $folder -d sg13_hv_nmos.tt_cold] code output
    list $code [regexp -line {^MISS Cdg/W at hvncoldx: .*, listed as a miss of \+6.72%, which it no longer is$} $output]
} -result {1 1}

test tables-13.11 {a garbled or missing list of table misses fails check-tables} -body {
    set path [misses_file garbled_run {"hvncoldx Cdg/W"}]
    lassign [corbleed check-tables -t [file join $scratch empty] -d sg13_hv_nmos.tt_cold -m $path] garbled first
    lassign [corbleed check-tables -t [file join $scratch empty] -d sg13_hv_nmos.tt_cold \
                 -m [file join $scratch nolist.txt]] missing second
    list $garbled [regexp {MISS check-tables could not run: list of table misses .* is not a point} $first] \
        $missing [regexp {MISS check-tables could not run: list of table misses .* is missing} $second]
} -result {1 1 1 1}

test tables-13.12 {a listed miss passes 0.1 percentage point inside its window and fails 0.1 past it, both ways} -body {
    lassign [corbleed check-tables -t $built -d sg13_hv_nmos.tt_cold] code output
    regexp -line {^listed miss Cdg/W at hvncoldx: .* error ([-+]\d+\.\d+)%} $output -> clean
    set verdicts {}
    foreach offset {0.4 0.6 -0.4 -0.6} {
        set listed [format %+.2f [expr {$clean + $offset}]]
        set path [misses_file window[llength $verdicts] [list "hvncoldx Cdd/W -4.06 reason of the test" \
            "hvncoldx Cdg/W $listed reason of the test"]]
        lassign [corbleed check-tables -t $built -d sg13_hv_nmos.tt_cold -m $path] code output
        puts "tables-13.12: Cdg/W at hvncoldx, error $clean%, listed $listed%, exit $code"
        lappend verdicts $code
    }
    set verdicts
} -result {0 1 0 1}

test tables-13.13 {a listed error within the figure's tolerance is an error} -body {
    set path [misses_file within {"hvncoldx Cdg/W +2.90 reason"}]
    tablecheck::listed_misses $path [tablecheck::points [file join $cases table_probes.tcl]]
} -returnCodes error -match glob -result {*line 2: +2.90 % lies within the tolerance of Cdg/W, so it is no miss}

# The hv tables' gds/W against the drain current's central difference over
# 10 mV of VDS, at the cross-check point where impact ionisation lifts the
# bulk most. PSP's own gds misses it by about 10 %.
test tables-13.14 {the hv terminal conductance matches the drain current's finite difference} -body {
    set point [probe_point hvncoldx]
    dict with point {}
    set row [tables::row $built $device $corner $finger_width $length $vds $vgs]
    set width [expr {$tables::fingers * $finger_width}]
    set size "w=${width}u l=${length}u ng=$tables::fingers"
    set text [join [list "* finite difference of the drain current" [kit::header $corner] \
        "VH dh 0 [expr {$vds + 0.005}]" "VL dl 0 [expr {$vds - 0.005}]" "VM dm 0 $vds" "VG g 0 $vgs" \
        "XH dh g 0 0 $device $size" "XL dl g 0 0 $device $size" "XM dm g 0 0 $device $size" \
        ".control" "op" "let difference = (i(vl) - i(vh))/0.01" "let gds = @n.xm.nsg13_hv_nmos\[gds\]" \
        "print difference gds" ".endc" ".end"] \n]
    set values [kit::expect [kit::printed [kit::run [file join $scratch difference] difference $text]] \
                    {difference gds} "finite difference"]
    set difference [expr {1e6 * [dict get $values difference] / $width}]
    set operating [expr {1e6 * [dict get $values gds] / $width}]
    set table [dict get $row gds/W]
    puts [format "tables-13.14: gds/W table %.5g, finite difference %.5g, PSP's gds %.5g uS/um" $table $difference $operating]
    list [expr {abs($table / $difference - 1) < 0.005}] [expr {abs($operating / $difference - 1) > 0.05}]
} -result {1 1}

cleanupTests

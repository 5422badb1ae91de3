# Tests of the Verilog-A model and its check

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root corbleed lib kit.tcl]
source [file join $root corbleed lib netlist.tcl]
source [file join $root corbleed lib crossings.tcl]
source [file join $root corbleed lib model.tcl]
set model_source [file join $root views mixer.va]
set model_values [file join $root tests fixtures model_values.csv]
set model_netlist [file join $root build netlist mixer.spice]
set model_scratch [makeDirectory model_scratch]

# Block and model figures for the comparison, the model moved by one figure
proc block_figures {} {
    return {cg_db 5.0 op1db_mvpk 120.0 s11_db -14.0 dc_gain -9.0}
}
proc moved {name value} {
    set model [block_figures]
    dict set model $name $value
    return $model
}

# Misses of the comparison
proc misses_of {model} {
    llength [dict get [model::compare [block_figures] $model] misses]
}

# Copy the model with a patch applied and compile it
proc patched_model {name patch} {
    global root model_source model_scratch
    set folder [file join $model_scratch $name]
    file delete -force $folder
    file mkdir [file join $folder views]
    file copy $model_source [file join $folder views mixer.va]
    exec patch -d $folder -p1 -s < [file join $root tests faults $patch]
    model::compile [file join $folder views mixer.va] [file join $folder mixer.osdi]
}

# Check a compiled model against the fixture's figures and the schematic's sign
proc checked {name osdi} {
    global root model_values model_netlist model_scratch
    puts "model: checking $name"
    set result [model::check $osdi $model_values $model_netlist [file join $root benches mixer] [file join $model_scratch $name check]]
    foreach line [concat [dict get $result lines] [dict get $result misses]] {
        puts "model: $name: $line"
    }
    return $result
}

test model-1.1 {a gain 0.49 dB off on each side passes, 0.51 dB fails} -body {
    lmap value {5.49 4.51 5.51 4.49} {misses_of [moved cg_db $value]}
} -result {0 0 1 1}

test model-1.2 {a compression point 9.9 % off on each side passes, 10.1 % fails} -body {
    lmap value {131.88 108.12 132.12 107.88} {misses_of [moved op1db_mvpk $value]}
} -result {0 0 1 1}

test model-1.3 {an S11 1.99 dB off on each side passes, 2.01 dB fails} -body {
    lmap value {-12.01 -15.99 -11.99 -16.01} {misses_of [moved s11_db $value]}
} -result {0 0 1 1}

test model-1.4 {a DC conversion of the opposite sign fails, whichever side is negative} -body {
    list [misses_of [moved dc_gain 9.0]] [llength [dict get [model::compare {cg_db 5.0 op1db_mvpk 120.0 s11_db -14.0 dc_gain 9.0} [moved dc_gain -9.0]] misses]]
} -result {1 1}

test model-2.1 {the impedance of a pin pair gives back its resistance and capacitance} -body {
    # 200 ohm differential is 100 ohm per pin, beside 2 pF per pin
    set w [expr {2 * acos(-1) * 350e6}]
    set y_re 0.01
    set y_im [expr {$w * 2e-12}]
    set magnitude [expr {$y_re ** 2 + $y_im ** 2}]
    lassign [model::pin_rc [expr {2 * $y_re / $magnitude}] [expr {-2 * $y_im / $magnitude}] 350e6] r c
    list [format %.3f $r] [format %.4g $c]
} -result {100.000 2e-12}

test model-2.2 {the fundamental of tanh is its input when small and 4/pi when large} -body {
    list [format %.5f [expr {[model::fundamental 0.001] / 0.001}]] [format %.5f [model::fundamental 1000]] [format %.5f [expr {4 / acos(-1)}]]
} -result {1.00000 1.27324 1.27324}

test model-2.3 {tanh falls 1 dB at an input amplitude of 0.7127} -body {
    # 0.71270 comes from a separate midpoint sum of 20000 points, bisected
    format %.4f [model::compression_point]
} -result 0.7127

test model-2.4 {the typical LO feedthrough is the median of the tt samples, in any order} -body {
    set path [file join $model_scratch median.csv]
    set lines {row,where,value,unit,netlist conversion_gain,tt,5,dB,layout output_p1db,tt,120,mV,layout
        if_s11,tt,-14,dB,layout supply_current,tt,600,uA,layout}
    set results {}
    foreach samples {{3 1 2} {1 2 3 4} {4 3 2 1}} {
        set rows $lines
        set k 0
        foreach value $samples {
            lappend rows "lo_feedthrough,tt sample [incr k],$value,mV,layout"
        }
        netlist::save "[join $rows \n]\n" $path
        lappend results [dict get [model::block_figures $path] lo_mvpk]
    }
    set results
} -result {2 2.5 2.5}

test model-3.1 {a values file without the gain at tt cannot give the block's figures} -body {
    set path [file join $model_scratch no_gain.csv]
    netlist::save "row,where,value,unit,netlist\noutput_p1db,tt,120,mV,layout\n" $path
    model::block_figures $path
} -returnCodes error -match glob -result {values * hold no value of conversion_gain at tt}

test model-3.2 {a values file from the schematic cannot give the block's figures} -body {
    set path [file join $model_scratch schematic.csv]
    netlist::save "row,where,value,unit,netlist\nconversion_gain,tt,5,dB,schematic\n" $path
    model::block_figures $path
} -returnCodes error -match glob -result {values *, line 2: 'conversion_gain' at tt comes from the schematic, not the layout}

test model-3.3 {a model that OpenVAF cannot compile fails with its error} -body {
    set path [file join $model_scratch garbled.va]
    set handle [open $model_source]
    set text [read $handle]
    close $handle
    netlist::save [string map {"analog begin" "analog begin garbled"} $text] $path
    model::compile $path [file join $model_scratch garbled.osdi]
} -returnCodes error -match glob -result {openvaf could not compile *garbled.va: *}

test model-3.4 {a missing compiled model cannot be checked} -body {
    model::check [file join $model_scratch absent.osdi] $model_values $model_netlist [file join $root benches mixer] $model_scratch
} -returnCodes error -match glob -result {compiled model *absent.osdi is missing: run make model}

test model-4.1 {the committed model agrees with the block's run} -body {
    set osdi [model::compile $model_source [file join $model_scratch committed.osdi]]
    dict get [checked committed $osdi] misses
} -result {}

test model-4.2 {a model with the opposite sign fails on the sign only} -body {
    set misses [dict get [checked sign [patched_model sign model_sign.patch]] misses]
    lmap miss $misses {lindex [split $miss :] 0}
} -result {{MISS sign}}

test model-4.3 {a model with the LO and RF ports swapped fails the command} -body {
    set osdi [patched_model ports model_ports.patch]
    set status [catch {exec tclsh [file join $root corbleed corbleed] model-check -m $osdi -v $model_values \
                           -n $model_netlist -o [file join $model_scratch ports check] 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    foreach line [split $output \n] {
        puts "model: ports: $line"
    }
    list $status [lindex [split [string trim $output] \n] end]
} -result {1 {model-check: FAIL}}

cleanupTests

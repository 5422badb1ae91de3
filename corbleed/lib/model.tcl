# Behavioural model of the mixer

namespace eval model {
    # Agreement of the model with the block at tt
    variable tolerances {gain_db 0.5 p1db_fraction 0.10 s11_db 2.0}

    # Conditions of the benches: supply, reference, load per side, LO peak
    # per side through 10 pF, and the three frequencies
    variable vdd 1.2
    variable reference 10e-6
    variable load 50e-15
    variable lo_side 0.3
    variable lo_coupling 10e-12
    variable if_frequency 350e6
    variable lo_frequency 2.1e9
    variable rf_frequency 2.45e9

    # Differential IF step of the sign probe, in V
    variable step 5e-3

    # Switching voltage of the LO in the model. The LO swings 0.6 V peak
    # differential, six times this, so the model switches almost square, as
    # the quad does.
    variable switching 0.1

    # Port order of the block
    variable ports {VDD VSS IFP IFN LOP LON RFP RFN IBIAS}
}

# Subcircuit that places the compiled model as the block
proc model::wrapper {} {
    variable ports
    return [join [list "* The compiled model in place of the block" \
                      ".subckt mixer $ports" "N1 $ports mixer_typical" ".ends" ".model mixer_typical mixer"] \n]
}

# Lines that put the block or the model under a deck
proc model::under {kind netlist folder} {
    if {$kind eq "block"} {
        return [join [list [kit::header tt] ".include [file normalize $netlist]"] \n]
    }
    file mkdir $folder
    netlist::save "[wrapper]\n" [file join $folder model.spice]
    return ".include [file normalize [file join $folder model.spice]]"
}

# Deck of the bias and the pin impedances: an operating point, then a unit
# differential current into the IF, LO and RF pairs in turn
proc model::probe_deck {under} {
    variable vdd
    variable reference
    variable if_frequency
    variable lo_frequency
    variable rf_frequency
    set lines [list "Mixer bias and pin impedances" $under \
                   "VDD vdd 0 $vdd" "IREF vdd ibias $reference"]
    foreach {pair plus minus} {if ifp ifn lo lop lon rf rfp rfn} {
        set on [expr {$pair eq "if" ? 1 : 0}]
        lappend lines "I${plus} 0 $plus dc 0 ac $on" "I${minus} 0 $minus dc 0 ac $on 180"
    }
    lappend lines "XDUT vdd 0 ifp ifn lop lon rfp rfn ibias mixer" ".control" "op" \
        "let rf_v = v(rfp)" "let lo_v = v(lop)" "let if_v = v(ifp)" "let bias_v = v(ibias)" \
        "print rf_v lo_v if_v bias_v"
    set previous ""
    foreach {pair plus minus frequency} [list if ifp ifn $if_frequency lo lop lon $lo_frequency rf rfp rfn $rf_frequency] {
        if {$previous ne ""} {
            lassign $previous old_plus old_minus
            lappend lines "alter i$old_plus acmag = 0" "alter i$old_minus acmag = 0" \
                "alter i$plus acmag = 1" "alter i$minus acmag = 1"
        }
        lappend lines "ac lin 1 $frequency $frequency" "let z = v($plus) - v($minus)" \
            "let ${pair}_re = real(z)" "let ${pair}_im = imag(z)" "print ${pair}_re ${pair}_im"
        set previous [list $plus $minus]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Deck of the conversion sign: the LO held at its bias plus and minus 0.3 V,
# and the IF pins at their bias plus and minus a small step, both ways
proc model::sign_deck {under if_v lo_v} {
    variable vdd
    variable reference
    variable step
    set half [expr {$step / 2.0}]
    set lines [list "Mixer conversion sign" $under "VDD vdd 0 $vdd" "IREF vdd ibias $reference" \
                   [format "VIFP ifp 0 dc %.6f" [expr {$if_v + $half}]] \
                   [format "VIFN ifn 0 dc %.6f" [expr {$if_v - $half}]] \
                   [format "VLOP lop 0 dc %.6f" [expr {$lo_v + 0.3}]] \
                   [format "VLON lon 0 dc %.6f" [expr {$lo_v - 0.3}]] \
                   "XDUT vdd 0 ifp ifn lop lon rfp rfn ibias mixer" ".control" "op" "let up = v(rfp) - v(rfn)" \
                   [format "alter vifp dc = %.6f" [expr {$if_v - $half}]] \
                   [format "alter vifn dc = %.6f" [expr {$if_v + $half}]] \
                   "print up" "op" "let down = v(rfp) - v(rfn)" "print down" ".endc" ".end"]
    return [join $lines \n]
}

# Bias, pin impedances and DC conversion of the block or the model
proc model::probe {kind netlist osdi folder} {
    variable step
    set under [under $kind $netlist $folder]
    set models [expr {$kind eq "model" ? [list [file normalize $osdi]] : {}}]
    set bias [kit::expect [kit::printed [kit::run $folder probe [probe_deck $under] {} $models]] \
                  {rf_v lo_v if_v bias_v if_re if_im lo_re lo_im rf_re rf_im} "$kind probe"]
    set sign [kit::expect [kit::printed [kit::run $folder sign [sign_deck $under [dict get $bias if_v] [dict get $bias lo_v]] \
                                             {} $models]] {up down} "$kind sign probe"]
    dict set bias dc_gain [expr {([dict get $sign up] - [dict get $sign down]) / $step}]
    return $bias
}

# Resistance and capacitance per pin of a pair from its differential impedance
proc model::pin_rc {re im frequency} {
    set magnitude [expr {$re * $re + $im * $im}]
    if {$magnitude == 0} {
        error "a pin pair shows no impedance at [expr {$frequency / 1e6}] MHz"
    }
    set g [expr {2.0 * $re / $magnitude}]
    set b [expr {-2.0 * $im / $magnitude}]
    if {$g <= 0} {
        error "a pin pair shows no loss at [expr {$frequency / 1e6}] MHz (conductance $g S)"
    }
    return [list [expr {1.0 / $g}] [expr {$b / (2 * acos(-1) * $frequency)}]]
}

# Fundamental amplitude of tanh(u sin x), its first Fourier coefficient
proc model::fundamental {u} {
    set pi [expr {acos(-1)}]
    set count 2000
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {($k + 0.5) * $pi / $count}]
        set sum [expr {$sum + tanh($u * sin($x)) * sin($x)}]
    }
    return [expr {2.0 / $count * $sum}]
}

# Input amplitude of tanh at which its fundamental falls 1 dB
proc model::compression_point {} {
    set target [expr {pow(10, -1 / 20.0)}]
    set low 0.01
    set high 10.0
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[fundamental $middle] / $middle > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Magnitude of one output side: the load and its capacitance, with the bench's
proc model::side {rl cout frequency} {
    variable load
    set w [expr {2 * acos(-1) * $frequency}]
    return [expr {$rl / sqrt(1 + pow($w * $rl * ($cout + $load), 2))}]
}

# Differential LO amplitude at the pins through the bench's coupling
proc model::lo_pins {rlo clo} {
    variable lo_side
    variable lo_coupling
    variable lo_frequency
    set w [expr {2 * acos(-1) * $lo_frequency}]

    # Divide the source between the coupling capacitor and the pin
    set g [expr {1.0 / $rlo}]
    set b [expr {$w * $clo}]
    set pin_magnitude [expr {$g * $g + $b * $b}]
    set pin_re [expr {$g / $pin_magnitude}]
    set pin_im [expr {-$b / $pin_magnitude}]
    set total_re $pin_re
    set total_im [expr {$pin_im - 1.0 / ($w * $lo_coupling)}]
    return [expr {2 * $lo_side * sqrt(($pin_re ** 2 + $pin_im ** 2) / ($total_re ** 2 + $total_im ** 2))}]
}

# Figures of the block at tt from a whole sign-off run
proc model::block_figures {path} {
    set values [crossings::values $path "run a whole sign-off first" layout]
    set result {}
    foreach {name row} {gain_db conversion_gain op1db_mvpk output_p1db s11_db if_s11 idd_ua supply_current} {
        if {![dict exists $values [list $row tt]]} {
            error "values $path hold no value of $row at tt"
        }
        dict set result $name [dict get $values [list $row tt]]
    }

    # Take the median of the mismatch samples as the typical LO feedthrough
    set samples {}
    dict for {key value} $values {
        if {[lindex $key 0] eq "lo_feedthrough" && [string match {tt sample *} [lindex $key 1]]} {
            lappend samples $value
        }
    }
    if {![llength $samples]} {
        error "values $path hold no LO feedthrough sample at tt"
    }
    dict set result lo_mvpk [crossings::median $samples]
    dict set result lo_samples [llength $samples]
    return $result
}

# Parameters of the model from the block's figures and probe
proc model::fit {figures probe} {
    variable vdd
    variable reference
    variable switching
    variable if_frequency
    variable lo_frequency
    variable rf_frequency
    lassign [pin_rc [dict get $probe if_re] [dict get $probe if_im] $if_frequency] rin_side cin
    lassign [pin_rc [dict get $probe lo_re] [dict get $probe lo_im] $lo_frequency] rlo clo
    lassign [pin_rc [dict get $probe rf_re] [dict get $probe rf_im] $rf_frequency] rl cout
    set cout [expr {max($cout, 0.0)}]
    set cin [expr {max($cin, 0.0)}]
    set clo [expr {max($clo, 0.0)}]

    # Conversion through the LO's first harmonic and one output side
    set lo [lo_pins $rlo $clo]
    set c1 [fundamental [expr {$lo / $switching}]]
    set rf_side [side $rl $cout $rf_frequency]
    set gain [expr {pow(10, [dict get $figures gain_db] / 20.0)}]
    set gm [expr {2 * $gain / ($c1 * $rf_side)}]

    # Limit the differential current to give the block's compression point
    set u [compression_point]
    set op1db [expr {[dict get $figures op1db_mvpk] / 1000.0}]
    set imax [expr {$op1db / ([fundamental $u] * $c1 / 2 * $rf_side)}]

    # Feed the LO through to give the typical block's feedthrough
    set glo [expr {[dict get $figures lo_mvpk] / 1000.0 / ($lo * [side $rl $cout $lo_frequency])}]

    # Draw the supply current less the bench's reference, which enters at IBIAS
    set icm [expr {($vdd - [dict get $probe rf_v]) / $rl}]
    set idd [expr {[dict get $figures idd_ua] * 1e-6 - $reference}]
    if {$icm <= 0 || $idd < 2 * $icm} {
        error "the block's RF bias ([dict get $probe rf_v] V) and supply current ([dict get $figures idd_ua] uA) leave no current for the loads"
    }

    # The model's output falls with a positive product, so its sign is the
    # opposite of the block's DC conversion
    set slope [dict get $probe dc_gain]
    if {$slope == 0} {
        error "the block shows no DC conversion with the LO held at one side"
    }
    return [dict create gm $gm imax $imax vsw $switching rl $rl cout $cout icm $icm idd $idd \
                rin [expr {2 * $rin_side}] cin $cin vif [dict get $probe if_v] rlo $rlo clo $clo \
                vlo [dict get $probe lo_v] glo $glo rbias [expr {[dict get $probe bias_v] / $reference}] \
                sign [expr {$slope > 0 ? -1 : 1}]]
}

# Model text with new parameter values and the run they came from
proc model::with_parameters {text parameters run} {
    set lines [split $text \n]
    if {![string match "// *" [lindex $lines 0]]} {
        error "the model's first line is no comment"
    }
    set lines [lreplace $lines 0 0 "// Mixer model, parameter values written by corbleed model-fit from $run"]
    set text [join $lines \n]
    dict for {name value} $parameters {
        set pattern "(\n\\s*parameter\\s+real\\s+$name\\s*=\\s*)\[^ ;\]+"
        if {![regsub $pattern $text "\\1[format %.6g $value]" text]} {
            error "the model has no parameter $name"
        }
    }
    return $text
}

# Correct the gain and the compression point by simulating the model
#
# The p1db bench reads its point between IF levels 1.5 dB apart, and the
# first level is itself slightly compressed, so the closed-form limit misses
# the bench's figure by a few percent. Three passes bring both within 0.1 %.
proc model::refine {text parameters figures benches folder} {
    for {set pass 1} {$pass <= 3} {incr pass} {
        set source [file join $folder pass$pass.va]
        netlist::save [with_parameters $text $parameters "pass $pass of the fit"] $source
        set osdi [compile $source [file join $folder pass$pass.osdi]]
        set got [figures $osdi $benches [file join $folder pass$pass]]
        dict set parameters gm [expr {[dict get $parameters gm] * pow(10, ([dict get $figures gain_db] - [dict get $got cg_db]) / 20.0)}]
        dict set parameters imax [expr {[dict get $parameters imax] * [dict get $figures op1db_mvpk] / [dict get $got op1db_mvpk]}]
    }
    return $parameters
}

# Run the gain, p1db and s11 benches on the model
proc model::figures {osdi benches folder} {
    set under [under model "" $folder]
    set result {}
    foreach {bench names} {gain cg_db p1db op1db_mvpk s11 s11_db} {
        set deck [kit::bench_deck [file join $benches $bench.sp] $under]
        set log [kit::run [file join $folder $bench] $bench $deck {} [list [file normalize $osdi]]]
        set result [dict merge $result [kit::expect [kit::printed $log] $names "$bench bench on the model"]]
    }
    return $result
}

# Compare the model with the block; returns lines and misses
proc model::compare {block model} {
    variable tolerances
    set lines {}
    set misses {}

    # Gain and S11 within dB, compression within a fraction
    foreach {label name unit tolerance} [list gain cg_db dB [dict get $tolerances gain_db] \
                                              s11 s11_db dB [dict get $tolerances s11_db]] {
        set difference [expr {[dict get $model $name] - [dict get $block $name]}]
        set line [format "%s: model %.3f %s, block %.3f %s, difference %+.3f %s, tolerance %.1f %s" \
                      $label [dict get $model $name] $unit [dict get $block $name] $unit $difference $unit $tolerance $unit]
        lappend lines $line
        if {abs($difference) > $tolerance} {
            lappend misses "MISS $line"
        }
    }
    set fraction [expr {([dict get $model op1db_mvpk] - [dict get $block op1db_mvpk]) / [dict get $block op1db_mvpk]}]
    set line [format "p1db: model %.2f mV, block %.2f mV, difference %+.1f %%, tolerance %.0f %%" \
                  [dict get $model op1db_mvpk] [dict get $block op1db_mvpk] [expr {100 * $fraction}] \
                  [expr {100 * [dict get $tolerances p1db_fraction]}]]
    lappend lines $line
    if {abs($fraction) > [dict get $tolerances p1db_fraction]} {
        lappend misses "MISS $line"
    }

    # Sign of the DC conversion with the LO held at one side
    set line [format "sign: model DC conversion %+.3f, block %+.3f" [dict get $model dc_gain] [dict get $block dc_gain]]
    lappend lines $line
    if {[dict get $model dc_gain] * [dict get $block dc_gain] <= 0} {
        lappend misses "MISS $line, opposite signs"
    }
    return [dict create lines $lines misses $misses]
}

# Check a compiled model against the block's run
proc model::check {osdi values netlist benches folder} {
    if {![file isfile $osdi]} {
        error "compiled model $osdi is missing: run make model"
    }
    if {![file isfile $netlist]} {
        error "netlist $netlist is missing"
    }
    set figures [block_figures $values]
    set block [dict create cg_db [dict get $figures gain_db] op1db_mvpk [dict get $figures op1db_mvpk] \
                   s11_db [dict get $figures s11_db] dc_gain [dict get [probe block $netlist "" [file join $folder block]] dc_gain]]
    set model [figures $osdi $benches [file join $folder model]]
    dict set model dc_gain [dict get [probe model "" $osdi [file join $folder model]] dc_gain]
    return [compare $block $model]
}

# Compile a model with OpenVAF
proc model::compile {source osdi} {
    if {![file isfile $source]} {
        error "model $source is missing"
    }
    file mkdir [file dirname $osdi]
    file delete -force $osdi
    if {[catch {exec openvaf $source -o $osdi 2>@1} output]} {
        set first [lsearch -inline -regexp [split $output \n] {(?i)error}]
        error "openvaf could not compile $source: [expr {$first eq "" ? [string trim $output] : [string trim $first]}]"
    }
    if {![file isfile $osdi]} {
        error "openvaf wrote no $osdi"
    }
    return $osdi
}

package provide corbleed::model 0.1

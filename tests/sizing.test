# Tests of the sizing, its prediction and its check

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {blocks complex design netlist kit tables sizing check_sizing sweep} {
    source [file join $root corbleed lib $library.tcl]
}
blocks::load
set cases [file join $root tests cases]
set good [file join $cases design_good.tcl]
set tables [file join $root build tables]
set scratch [makeDirectory sizing_scratch]

# Write a changed copy of the good design inputs
proc edited {name script} {
    global good scratch
    set design [design::load $good]
    eval $script
    set path [file join $scratch $name.tcl]
    set handle [open $path w]
    puts $handle $design
    close $handle
    return $path
}

# Size a changed copy of the good design inputs
proc sized {script} {
    global tables
    sizing::size [design::inputs [edited sized $script]] $tables
}

# Run the command line tool
proc corbleed {args} {
    global root
    set status [catch {exec tclsh [file join $root corbleed corbleed] {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code $output]
}

# Design inputs

test sizing-1.1 {the good design inputs are read} -body {
    dict get [design::inputs $good] bleed_ratio
} -result 0.30

test sizing-1.2 {a missing input is a clear error} -body {
    design::inputs [edited no_budget {dict unset design budget}]
} -returnCodes error -match glob -result {*missing key 'budget'}

test sizing-1.3 {a missing key of a group is a clear error} -body {
    design::inputs [edited no_units {dict unset design switch units}]
} -returnCodes error -match glob -result {*group 'switch' is missing key 'units'}

test sizing-1.4 {garbled design inputs are a clear error} -body {
    design::inputs [file join $cases design_garbled.tcl]
} -returnCodes error -match glob -result {*is not a Tcl dict*}

test sizing-1.5 {a bleed ratio above 100 % is a clear error} -body {
    design::inputs [edited over [list dict set design bleed_ratio 1.2]]
} -returnCodes error -match glob -result {*bleed_ratio of 1.2 lies above 100 %}

test sizing-1.6 {a bleed ratio of 100 % leaves no switch current and is refused} -body {
    design::inputs [edited whole [list dict set design bleed_ratio 1.0]]
} -returnCodes error -match glob -result {*bleed_ratio of 1.0 must be below 1}

test sizing-1.7 {a negative bleed ratio is a clear error} -body {
    design::inputs [edited negative [list dict set design bleed_ratio -0.1]]
} -returnCodes error -match glob -result {*bleed_ratio of -0.1 must be at least 0}

test sizing-1.8 {a garbled gm/ID is a clear error} -body {
    design::inputs [edited word [list dict set design input gm_id high]]
} -returnCodes error -match glob -result {*input gm_id must be a number in 1/V, not 'high'}

test sizing-1.9 {reuse must be on or off} -body {
    design::inputs [edited reuse [list dict set design reuse yes]]
} -returnCodes error -match glob -result {*reuse must be on or off, not 'yes'}

test sizing-1.10 {an unknown input is a clear error} -body {
    design::inputs [edited typo [list dict set design bleed_ration 0.3]]
} -returnCodes error -match glob -result {*unknown key 'bleed_ration'}

test sizing-1.11 {a kit that is not on this machine is a clear error} -body {
    design::inputs [edited nokit [list dict set design kit nokit]]
} -returnCodes error -match glob -result {*kit 'nokit' is not installed under PDK_ROOT*}

test sizing-1.12 {a cell that no block of corbleed sizes is a clear error} -body {
    design::inputs [edited nocell [list dict set design cell oscillator]]
} -returnCodes error -match glob -result {*nocell.tcl: cell 'oscillator' is not a block that corbleed sizes, which are lobuf, mixer, mixer_hv, padriver}

test sizing-1.13 {corbleed size refuses a cell that no block sizes and keeps the old netlist} -body {
    set output [file join $scratch kept mixer.spice]
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle "old netlist\n"
    close $handle
    lassign [corbleed size [edited nocell_cli [list dict set design cell oscillator]] -o $output] code message
    set handle [open $output]
    set kept [read $handle]
    close $handle
    list $code [string match "*cell 'oscillator' is not a block that corbleed sizes*" $message] $kept
} -result [list 1 1 "old netlist\n"]

# Sizing

test sizing-2.1 {a gm/ID target above every curve of the tables is a clear error} -body {
    sized {dict set design input gm_id 39}
} -returnCodes error -match glob -result {gm/ID of 39* lies outside the table*}

test sizing-2.2 {a gm/ID target that needs fingers over 10 um is a clear error} -body {
    sized {dict set design input gm_id 20}
} -returnCodes error -match glob -result {input NMOS: 10 uA over 1 fingers at gm/ID 20 needs fingers wider than the tables' 10.0 um*}

test sizing-2.9 {a gm/ID target that needs fingers under the tables' least width is a clear error} -body {
    sized {dict set design switch gm_id 5}
} -returnCodes error -match glob -result {switch: * needs fingers narrower than the tables' 0.25 um*}

test sizing-2.3 {a budget under one input unit per side is a clear error} -body {
    sized {dict set design budget 45}
} -returnCodes error -match glob -result {a budget of 45 uA leaves 7.5 uA for each side, less than one input unit of 20.0 uA}

test sizing-2.4 {at a bleed ratio of 0 % the bleed devices are absent and nothing divides by zero} -body {
    lassign [sized {dict set design bleed_ratio 0}] design prediction
    list [design::bleeds $design] [dict get $prediction bleed_ua] [dict get $prediction gm_p_ms] \
        [expr {[dict get $prediction ratio] == 0}] [dict exists $design gate_bias] [dict exists $design bias_pmos] \
        [regexp {Bleed PMOS XMP1, XMP2, each +absent} [sizing::report $design [design::inputs $good] $prediction]]
} -result {0 {} {} 1 0 1 1}

test sizing-2.5 {at 60 % the bleed carries 60 % of the input current within half a unit} -body {
    lassign [sized {dict set design bleed_ratio 0.6}] design prediction
    set unit [expr {[dict get $prediction bleed_ua] / [dict get $design bleed units]}]
    list [dict get $design bleed units] [expr {abs([dict get $prediction ratio] - 0.6) * [dict get $prediction input_ua] <= $unit / 2}] \
        [expr {[dict get $prediction switch_ua] > 0}]
} -match glob -result {1? 1 1}

test sizing-2.6 {a bleed ratio under half a unit is a clear error} -body {
    sized {dict set design bleed_ratio 0.01}
} -returnCodes error -match glob -result {a bleed ratio of 1 % is less than half of one bleed unit*}

test sizing-2.7 {the sized design reaches its gm/ID targets at the predicted operating point} -body {
    lassign [sizing::size [design::inputs $good] $tables] design prediction
    lmap key {gmid_n gmid_switch gmid_p} target {12.5 15.0 9.0} {
        expr {abs([dict get $prediction $key] - $target) < 0.15}
    }
} -result {1 1 1}

test sizing-2.8 {with reuse off the PMOS adds no transconductance} -body {
    lassign [sized {dict set design reuse off}] design prediction
    list [dict get $prediction coupling] [expr {[dict get $prediction gm_total_ms] == [dict get $prediction gm_n_ms]}]
} -result {0.0 1}

# Kit resistors and capacitors

test sizing-3.1 {an rppd bar of the sized length has its resistance in ngspice} -body {
    # Second simulation: 1 V across each bar, R = 1 / I
    set folder [file join $scratch rppd]
    set lines [list "rppd bars" {*}[lrange [kit::models tt] 0 end] ".temp 27"]
    set pairs {{1.0 1500} {2.0 100} {0.5 20000}}
    set expected {}
    set index 0
    foreach pair $pairs {
        incr index
        lassign $pair width ohm
        set length [sizing::rppd_length $ohm $width "case"]
        lappend lines "V$index a$index 0 1" "XR$index a$index 0 0 rppd w=${width}u l=${length}u"
        dict set expected r$index [sizing::rppd_ohm $width $length]
    }
    lappend lines ".control" "op"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "let r$i = -1/i(v$i)" "print r$i"
    }
    lappend lines ".endc" ".end"
    set values [kit::printed [kit::run $folder rppd [join $lines \n]]]
    dict map {name value} $expected {
        expr {abs([dict get $values $name] / $value - 1) < 0.002}
    }
} -result {r1 1 r2 1 r3 1}

test sizing-3.2 {a cmim plate's capacitance matches the hand value} -body {
    # Hand value: 1.5 fF/um2 times 900 um2 plus 0.04 fF/um times 120 um, 1354.8 fF
    format %.1f [sizing::cmim_ff 30 30]
} -result 1354.8

test sizing-3.3 {a resistance too small for its contacts is a clear error} -body {
    sizing::rppd_length 20 0.5 "match resistor"
} -returnCodes error -match glob -result {match resistor of 20 ohm at 0.5 um width needs a length of * um, outside the kit's 0.5 to 500.0 um}

# Prediction formulas

test sizing-4.1 {the LO feedthrough follows the hand formula} -body {
    # Hand calculation: (4/pi) |ZL(2.1 GHz)| sqrt((gm_n dVT_n)^2 + (gm_p dVT_p)^2),
    # dVT of a pair sqrt(2) AVT / sqrt(W L)
    lassign [sizing::size [design::inputs $good] $tables] design prediction
    set pi [expr {acos(-1)}]
    set input [dict get $design input]
    set bleed [dict get $design bleed]
    set area_n [expr {[dict get $input finger_width] * 2 * [dict get $input units] * 1.5}]
    set area_p [expr {[dict get $bleed finger_width] * 2 * [dict get $bleed units] * 1.0}]
    set dn [expr {sqrt(2) * [tables::avt $tables sg13_lv_nmos] / sqrt($area_n)}]
    set dp [expr {sqrt(2) * [tables::avt $tables sg13_lv_pmos] / sqrt($area_p)}]
    set z [expr {[dict get $prediction load_ohm] / sqrt(1 + (2.1 / [dict get $prediction pole_ghz]) ** 2)}]
    set hand [expr {4 / $pi * $z * 1e-3 * hypot([dict get $prediction gm_n_ms] * $dn, [dict get $prediction gm_p_ms] * $dp)}]
    list [expr {abs([dict get $prediction lo_sigma_mv] / $hand - 1) < 1e-9}] \
        [expr {abs([dict get $prediction lo_3sigma_mv] / $hand - 3) < 1e-9}]
} -result {1 1}

test sizing-4.2 {switches driven far past their overdrive steer the whole current} -body {
    lassign [sizing::size [design::inputs $good] $tables] design prediction
    set eta [dict get [sizing::cycle [dict get $prediction cycle_point] 1.2] efficiency]
    list [expr {$eta > 0.99 && $eta <= 1.0}] [format %.4f $eta]
} -match glob -result {1 *}

test sizing-4.3 {a small LO drive steers in proportion to it} -body {
    # Hand value: a pair's steered fraction is gm v / I for small v, so the
    # efficiency is the integral of (gm A cos t / I) cos t over a quarter
    # period, (pi/4) gm A / I
    lassign [sizing::size [design::inputs $good] $tables] design prediction
    set drive 0.002
    set eta [dict get [sizing::cycle [dict get $prediction cycle_point] $drive] efficiency]
    set hand [expr {acos(-1) / 4 * [dict get $prediction gm_switch_ms] * 1e-3 * $drive / (1e-6 * [dict get $prediction switch_ua])}]
    list [expr {abs($eta / $hand - 1) < 0.03}] [format %.5f $eta] [format %.5f $hand]
} -match glob -result {1 * *}

test sizing-4.4 {the conversion transconductance of ideal switches is (2/pi) times the side's transconductance} -body {
    # Hand value: with the switches fully steered the conversion is (2/pi)
    # |gm - j 2 pi f_IF Cdg| of the side at the switched source voltage
    lassign [sizing::size [design::inputs $good] $tables] design prediction
    set point [dict get $prediction cycle_point]
    set cycle [sizing::cycle $point 1.2]
    set state [sizing::side $point 1.2]
    set hand [expr {2 / acos(-1) * hypot([dict get $state gm], 2 * acos(-1) * 350e6 * 1e-12 * [dict get $state cdg])}]
    list [expr {abs([dict get $cycle conversion] / $hand - 1) < 0.02}] [format %.4f [dict get $cycle conversion]] [format %.4f $hand]
} -match glob -result {1 * *}

# Comparison with the simulation

test sizing-5.1 {a branch 9.99 % over its prediction passes} -body {
    sizecheck::current_ok [sizecheck::error_of 100.0 109.99]
} -result 1

test sizing-5.2 {a branch 10.01 % over its prediction fails} -body {
    sizecheck::current_ok [sizecheck::error_of 100.0 110.01]
} -result 0

test sizing-5.3 {a branch 10.01 % under its prediction fails} -body {
    sizecheck::current_ok [sizecheck::error_of 100.0 89.99]
} -result 0

test sizing-5.4 {a branch 9.99 % under its prediction passes} -body {
    sizecheck::current_ok [sizecheck::error_of 100.0 90.01]
} -result 1

test sizing-5.5 {a gain 1.01 dB over or under its prediction fails, 0.99 dB passes} -body {
    list [sizecheck::gain_ok 1.01] [sizecheck::gain_ok -1.01] [sizecheck::gain_ok 0.99] [sizecheck::gain_ok -0.99]
} -result {0 0 1 1}

test sizing-5.6 {a branch absent from both passes, and absent from one fails} -body {
    list [sizecheck::current_ok [sizecheck::error_of "" ""]] [sizecheck::current_ok [sizecheck::error_of "" 5.0]] \
        [sizecheck::current_ok [sizecheck::error_of 90.0 ""]]
} -result {1 0 0}

test sizing-5.7 {the worst branch is the larger error, larger one last} -body {
    sizecheck::worst {a 0.05 b -0.08}
} -result {b -0.08}

test sizing-5.8 {the worst branch is the larger error, larger one first} -body {
    sizecheck::worst {b -0.08 a 0.05}
} -result {b -0.08}

test sizing-5.9 {a branch present on one side only is the worst} -body {
    sizecheck::worst {a 0.05 b unpaired c absent}
} -result {b unpaired}

test sizing-5.10 {the report names the branch that missed} -body {
    set prediction {input_ua 100.0 bleed_ua 30.0 switch_ua 70.0 cg_db 6.0}
    set simulated {"input NMOS XM1" 101.0 "input NMOS XM2" 101.0 "bleed current XMP1" 90.0 "bleed current XMP2" 90.0
        "switch pair XM3+XM4" 11.0 "switch pair XM5+XM6" 11.0}
    lassign [sizecheck::compare $prediction $simulated {cg_db 6.5}] lines misses
    list [llength $misses] [lindex $misses 0] [lindex $lines end]
} -result {4 {MISS bleed current XMP1: predicted 30.0 uA, simulated 90.0 uA (+200.0 %)} {worst branch: bleed current XMP1 (+200.0 %)}}

test sizing-5.11 {the operating point deck without bleeding asks for no PMOS vector} -body {
    set deck [sizecheck::op_deck /tmp/x/mixer.spice mixer tt 0]
    list [string match *xmp* $deck] [string match *xm1.nsg13_lv_nmos* $deck]
} -result {0 1}

test sizing-5.12 {a simulation that lacks a branch's vector fails} -body {
    kit::expect {branch1 296.0} {branch1 branch3} "operating point"
} -returnCodes error -result {operating point: ngspice printed no value of branch3}

# Second simulation of the printed figures

test sizing-7.1 {the predicted voltages and transconductances match an operating point} -body {
    # VLO leaves out the body effect of the replica, so it is held to 60 mV
    lassign [sizing::size [design::inputs $good] $tables] design prediction
    set netlist [netlist::write $design design_good.tcl [file join $scratch op mixer.spice]]
    set simulated [sizecheck::simulate_op [file join $scratch op run] $netlist mixer tt 1]
    set result {}
    foreach {figure tolerance} {vbn 0.015 vbp 0.015 vs 0.015 vrf 0.015 vlo 0.06} {
        lappend result $figure [expr {abs([dict get $prediction $figure] - [dict get $simulated $figure]) <= $tolerance}]
    }
    foreach figure {gm_n_ms gm_p_ms gm_switch_ms idd_ua} {
        lappend result $figure [expr {abs([dict get $prediction $figure] / [dict get $simulated $figure] - 1) <= 0.05}]
    }
    set result
} -result {vbn 1 vbp 1 vs 1 vrf 1 vlo 1 gm_n_ms 1 gm_p_ms 1 gm_switch_ms 1 idd_ua 1}

test sizing-7.2 {the predicted output capacitance at rest matches an AC run} -body {
    # Second simulation: an AC current into the outputs with the LO at rest,
    # C = Im(1/Z) / (2 pi f) of one side, against the load plus two switch drains
    lassign [sizing::size [design::inputs $good] $tables] design prediction
    set netlist [netlist::write $design design_good.tcl [file join $scratch ac mixer.spice]]
    set deck [join [list "output capacitance" [kit::header tt] ".include $netlist" \
        "VDD vdd 0 1.2" "IREF vdd ibias 10u" "RSP 0 ifsp 100" "RSN 0 ifsn 100" "CIP ifsp ifp 100p" "CIN ifsn ifn 100p" \
        "VLO lodrive 0 0" "CLP lodrive lop 10p" "CLN lodrive lon 10p" "CRP rfp 0 50f" "CRN rfn 0 50f" \
        "IIN rfn rfp dc 0 ac 1" "XDUT vdd 0 ifp ifn lop lon rfp rfn ibias mixer" \
        ".control" "ac lin 1 2.45e9 2.45e9" "let c_ff = 1e15*imag(2/(v(rfp)-v(rfn)))/(2*pi*2.45e9)" "print c_ff" ".endc" ".end"] \n]
    set simulated [dict get [kit::printed [kit::run [file join $scratch ac run] ac $deck]] c_ff]
    set predicted [expr {50 + 2 * [dict get $prediction c_drain_ff]}]
    list [expr {abs($predicted / $simulated - 1) < 0.05}] [format %.1f $predicted] [format %.1f $simulated]
} -match glob -result {1 * *}

# Sweep report

# A sweep point of made-up figures, with a bleed current off by a factor
proc sweep_point {ratio bleed_simulated} {
    set prediction [dict create input_ua 300.0 bleed_ua [expr {$ratio > 0 ? 300.0 * $ratio : ""}] \
                        switch_ua [expr {300.0 * (1 - $ratio)}] cg_db 6.0 ratio $ratio]
    set simulated [dict create "input NMOS XM1" 300.0 "input NMOS XM2" 300.0 \
                       "bleed current XMP1" $bleed_simulated "bleed current XMP2" $bleed_simulated \
                       "switch pair XM3+XM4" [expr {300.0 * (1 - $ratio)}] "switch pair XM5+XM6" [expr {300.0 * (1 - $ratio)}]]
    set design [design::sizes $::cases/sizes_good.tcl]
    if {$ratio == 0} {
        foreach group $::design::bleeding {
            dict unset design $group
        }
    }
    lassign [sizecheck::compare $prediction $simulated {cg_db 6.2}] lines misses worst
    return [dict create ratio $ratio reuse on design $design prediction $prediction simulated $simulated \
                gain {cg_db 6.2} misses $misses worst $worst]
}

test sizing-8.1 {the sweep report lists a point that missed, and one that could not run} -body {
    set points [list [sweep_point 0 ""] [sweep_point 0.3 180.0] \
                    [dict create ratio 0.6 reuse off misses {{MISS could not run: the tables are missing}}]]
    set text [sweep::report design_good.tcl $points 1.0]
    list [string match "<!-- Generated by corbleed sweep*" $text] \
        [regexp {\| 0 % / 0.0 % \| on \| 0 \| 300.0 / 300.0 \| absent \|[^\n]*\| pass \|} $text] \
        [regexp {\| 30 % / 30.0 % \| on \| 9 \| 300.0 / 300.0 \| 90.0 / 180.0 \|[^\n]*\| \+100.0 % \(bleed current XMP1\) \| miss \|} $text] \
        [regexp {\| 60 % / not run \| off \| not run \|[^\n]*\| miss \|} $text] \
        [regexp {\- 30 %, reuse on: bleed current XMP1: predicted 90.0 uA, simulated 180.0 uA \(\+100.0 %\)} $text] \
        [regexp {\- 60 %, reuse off: could not run: the tables are missing} $text]
} -result {1 1 1 1 1 1}

test sizing-8.2 {a sweep whose points all pass says so} -body {
    set text [sweep::report design_good.tcl [list [sweep_point 0.3 90.0]] 1.0]
    string match "*Every point met its 10 % and 1 dB.*" $text
} -result 1

# Commands

test sizing-6.1 {a bad design leaves the old netlist as it was} -body {
    set output [file join $scratch kept.spice]
    makeFile "old netlist" kept.spice $scratch
    lassign [corbleed size [edited bad_ratio {dict set design bleed_ratio 1.5}] -o $output] code message
    list $code [string match "corbleed: *bleed_ratio of 1.5 lies above 100 %*" $message] [viewFile kept.spice $scratch]
} -result {1 1 {old netlist}}

test sizing-6.2 {size writes the netlist and the sizes and prints the prediction} -body {
    set output [file join $scratch written.spice]
    lassign [corbleed size $good -o $output] code message
    list $code [file exists $output] [file exists [file join $scratch written.sizes.tcl]] \
        [regexp {LO feedthrough, three sigma +[0-9.]+ mV} $message]
} -result {0 1 1 1}

test sizing-6.3 {check-sizing without its bench fails and says why} -body {
    lassign [corbleed check-sizing $good -b [file join $scratch absent.sp] -o [file join $scratch checked.spice]] code message
    list $code [string match "*MISS check-sizing could not run: gain bench * is missing*" $message]
} -result {1 1}

test sizing-6.4 {an unknown command is a usage error} -body {
    lindex [corbleed frobnicate] 0
} -result 2

test sizing-6.5 {a command without its design file is a usage error} -body {
    corbleed size -t build/tables
} -match glob -result {2 {corbleed: size takes a design file first*}}

cleanupTests

# Tests of the pair symmetry of the extracted block

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root corbleed lib kit.tcl]
source [file join $root corbleed lib netlist.tcl]
source [file join $root corbleed lib sizing.tcl]
source [file join $root corbleed lib check_sizing.tcl]
source [file join $root corbleed lib crossings.tcl]
source [file join $root corbleed lib noise.tcl]
source [file join $root corbleed lib symmetry.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory symmetry_scratch]

# Figures of a subcircuit body, rounded for comparison
proc rounded {figures} {
    dict map {name value} $figures {format %.4g $value}
}

# Bench on the schematic at tt with extra elements before the block; the
# gain bench also prints the 2.45 GHz line of each half
proc bench_with {name bench extra {block mixer}} {
    global root scratch
    set deck [sizecheck::gain_deck [file join $root benches $block $bench] [file normalize [file join $root build netlist $block.spice]] tt]
    regsub {\nXDUT} $deck "\n[join $extra \n]\nXDUT" deck
    regsub {print cg_db} $deck "let rfp_mvpk = 1000*amplitude(v(rfp)\[first,last\], 2.45e9)\nlet rfn_mvpk = 1000*amplitude(v(rfn)\[first,last\], 2.45e9)\nprint rfp_mvpk rfn_mvpk\nprint cg_db" deck
    return [kit::printed [kit::run [file join $scratch $name] run $deck]]
}

# Gain difference of the halves in dB
proc halves {values} {
    return [expr {20 * log10([dict get $values rfp_mvpk] / [dict get $values rfn_mvpk])}]
}

test symmetry-1.1 {the pairs' sums, mismatches and coupling difference of the case, by hand} -body {
    rounded [symmetry::measure [file join $cases symmetry_extracted.spice] mixer]
} -result {lo_cap_ff 13.4 lo_cap_mismatch_pct 14.93 rf_cap_ff 20.9 rf_cap_mismatch_pct 5.263 lo_rf_coupling_mismatch_ff 0.3}

test symmetry-1.2 {a capacitor between two pieces of one net adds nothing} -body {
    symmetry::couplings [symmetry::capacitors {{C1 LOP LOP__label4xt2 5f}}]
} -result {}

test symmetry-1.3 {values with and without a suffix are read in farads} -body {
    lmap text {2.86488e-16 7.9034f 1p 0.5fF} {format %.6g [symmetry::farads $text]}
} -result {2.86488e-16 7.9034e-15 1e-12 5e-16}

test symmetry-2.1 {a garbled capacitor value fails with its name} -body {
    symmetry::capacitors {{C7 RFP VSS 20x}}
} -returnCodes error -result {capacitor C7: '20x' is not a capacitance}

test symmetry-2.2 {a capacitor line without a value fails} -body {
    symmetry::capacitors {{C7 RFP VSS}}
} -returnCodes error -result {capacitor line 'C7 RFP VSS' has no value}

test symmetry-2.3 {a pair net missing from the extracted netlist fails} -body {
    symmetry::figures [symmetry::couplings [symmetry::capacitors {{C0 LOP VSS 1f} {C1 RFP VSS 1f} {C2 RFN VSS 1f}}]]
} -returnCodes error -result {net LON is missing from the extracted netlist}

test symmetry-2.4 {a missing netlist file fails} -body {
    symmetry::measure [file join $cases no_such.spice] mixer
} -returnCodes error -match glob -result {*no_such.spice is missing}

test symmetry-3.1 {the worst pair is the one further past its share of the limit, in both orders} -body {
    list [symmetry::worst {lo 50 100 rf 4 7}] [symmetry::worst {rf 4 7 lo 50 100}] \
        [symmetry::worst {lo 80 100 rf 4 7}] [symmetry::worst {rf 4 7 lo 80 100}]
} -result {rf rf lo lo}

test symmetry-3.2 {no pair to pick from fails} -body {
    symmetry::worst {}
} -returnCodes error -result {no pair to pick the worst of}

test symmetry-3.3 {the limits come from the project's rows} -body {
    symmetry::limits [list [file join $root signoff mixer.limits.toml] [file join $root signoff mixer.toml]]
} -result {lo 100 rf 7}

test symmetry-4.1 {a metal2 wire extracted by Magic reads as its area and perimeter times the kit's unit capacitances, within 1.3} -body {
    # 100 um by 0.5 um: 50 um2 at 18.180 aF/um2 and 201 um at 34.798 aF/um
    set folder [file join $scratch wire]
    file mkdir $folder
    netlist::save [join {
        "crashbackups stop" "drc off" "cellname create wire" "load wire" "box 0um 0um 100um 0.5um" "paint metal2"
        "box 0um 0um 0.3um 0.3um" "label A c metal2" "extract do local" "ext2spice cthresh 0" "ext2spice subcircuit top on"
        "extract all" "ext2spice -o wire.spice" "quit -noprompt"} \n]\n [file join $folder wire.tcl]
    set here [pwd]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] wire.tcl < /dev/null >& magic.log}
    cd $here
    lassign [noise::subcircuit [noise::contents [file join $folder wire.spice]] wire] ports body
    set extracted [symmetry::total [symmetry::couplings [symmetry::capacitors $body]] a]
    set hand [expr {(50 * 18.180 + 201 * 34.798) / 1000.0}]
    puts "symmetry-4.1: extracted [format %.3f $extracted] fF, by hand [format %.3f $hand] fF"
    expr {$extracted / $hand < 1.3 && $hand / $extracted < 1.3}
} -result 1

test symmetry-5.1 {0.15 fF more from LOP to RFP gives about 0.5 mV of LO feedthrough on the schematic} -body {
    set values [bench_with coupling loft.sp {"CX lop rfp 0.15f"}]
    puts "symmetry-5.1: LO feedthrough [format %.3f [dict get $values lo_mvpk]] mV"
    expr {[dict get $values lo_mvpk] > 0.35 && [dict get $values lo_mvpk] < 0.65}
} -result 1

test symmetry-5.2 {1.15 fF more at RFP moves the halves' gain apart by about 0.1 dB on the schematic} -body {
    set base [halves [bench_with rf_base gain.sp {}]]
    set moved [halves [bench_with rf_moved gain.sp {"CX rfp 0 1.15f"}]]
    puts "symmetry-5.2: halves [format %+.4f $base] dB, with 1.15 fF at RFP [format %+.4f $moved] dB"
    expr {abs($moved - $base) > 0.07 && abs($moved - $base) < 0.13}
} -result 1

test symmetry-5.3 {100 fF more at LOP moves neither the LO feedthrough by 0.5 mV nor the halves by 0.1 dB} -body {
    set feedthrough [dict get [bench_with lo_loft loft.sp {"CX lop 0 100f"}] lo_mvpk]
    set moved [halves [bench_with lo_gain gain.sp {"CX lop 0 100f"}]]
    set base [halves [bench_with lo_base gain.sp {}]]
    puts "symmetry-5.3: LO feedthrough [format %.2e $feedthrough] mV, halves moved [format %+.4f [expr {$moved - $base}]] dB"
    expr {$feedthrough < 0.5 && abs($moved - $base) < 0.1}
} -result 1

test symmetry-6.1 {the buffer's output lines: their mean and difference by hand, pieces joined} -body {
    rounded [symmetry::measure [file join $cases symmetry_lobuf.spice] lobuf]
} -result {out_cap_ff 3.4 out_cap_difference_ff 0.8}

test symmetry-6.2 {the difference of the output lines is positive with either line the larger} -body {
    set one [symmetry::line_figures [symmetry::couplings [symmetry::capacitors {{C0 LOP VSS 2f} {C1 LON VSS 3f}}]]]
    set other [symmetry::line_figures [symmetry::couplings [symmetry::capacitors {{C0 LOP VSS 3f} {C1 LON VSS 2f}}]]]
    list [rounded $one] [rounded $other]
} -result {{out_cap_ff 2.5 out_cap_difference_ff 1} {out_cap_ff 2.5 out_cap_difference_ff 1}}

test symmetry-6.3 {an output line missing from the extracted netlist fails} -body {
    symmetry::line_figures [symmetry::couplings [symmetry::capacitors {{C0 LOP VSS 2f} {C1 X3N VSS 3f}}]]
} -returnCodes error -result {net LON is missing from the extracted netlist}

test symmetry-6.4 {a cell with no symmetry figures fails} -body {
    symmetry::measure [file join $cases symmetry_lobuf.spice] nokit
} -returnCodes error -match glob -result {*nokit*}

test symmetry-6.5 {the limit of the output lines comes from the project's row} -body {
    symmetry::line_limit [list [file join $root signoff lobuf.limits.toml] [file join $root signoff lobuf.toml]]
} -result 1.6

# Drive bench of the buffer on the schematic at tt with extra elements
proc drive_with {name extra} {
    global root scratch
    set head [join [list [kit::header tt] ".include [file normalize [file join $root build netlist lobuf.spice]]" \
                       ".include [file normalize [file join $root build netlist mixer.spice]]"] \n]
    set deck [kit::bench_deck [file join $root benches lobuf drive.sp] $head "drive bench"]
    regsub {\nXBUF} $deck "\n[join $extra \n]\nXBUF" deck
    return [kit::printed [kit::run [file join $scratch $name] run $deck]]
}

test symmetry-7.1 {1.6 fF more at LOP adds about 0.5 degrees of phase error on the schematic, and 1.6 fF at LON about as much} -body {
    set base [dict get [drive_with drive_base {}] phase_error_deg]
    set lop [dict get [drive_with drive_lop {"CX lop 0 1.6f"}] phase_error_deg]
    set lon [dict get [drive_with drive_lon {"CX lon 0 1.6f"}] phase_error_deg]
    puts "symmetry-7.1: phase error [format %.3f $base] deg, with 1.6 fF at LOP [format %.3f $lop] deg, at LON [format %.3f $lon] deg"
    expr {abs($lop - $base) > 0.35 && abs($lop - $base) < 0.65 && abs($lon - $base) > 0.35 && abs($lon - $base) < 0.65}
} -result 1

test symmetry-8.1 {the driver's inputs: their mean and difference by hand, pieces joined} -body {
    rounded [symmetry::measure [file join $cases symmetry_padriver.spice] padriver]
} -result {in_cap_ff 3.85 in_cap_difference_ff 0.7}

test symmetry-8.2 {the difference of the inputs is positive with either input the larger} -body {
    set one [symmetry::input_figures [symmetry::couplings [symmetry::capacitors {{C0 INP VSS 2f} {C1 INN VSS 3f}}]]]
    set other [symmetry::input_figures [symmetry::couplings [symmetry::capacitors {{C0 INP VSS 3f} {C1 INN VSS 2f}}]]]
    list [rounded $one] [rounded $other]
} -result {{in_cap_ff 2.5 in_cap_difference_ff 1} {in_cap_ff 2.5 in_cap_difference_ff 1}}

test symmetry-8.3 {an input missing from the extracted netlist fails} -body {
    symmetry::input_figures [symmetry::couplings [symmetry::capacitors {{C0 INP VSS 2f} {C1 GN VSS 3f}}]]
} -returnCodes error -result {net INN is missing from the extracted netlist}

test symmetry-8.4 {the limit of the inputs comes from the project's row} -body {
    symmetry::input_limit [list [file join $root signoff padriver.limits.toml] [file join $root signoff padriver.toml]]
} -result 1.0

test symmetry-8.5 {a configuration without the input row fails} -body {
    symmetry::input_limit [list [file join $root signoff mixer.limits.toml] [file join $root signoff mixer.toml]]
} -returnCodes error -match glob -result {no row input_cap_symmetry with a max in *}

test symmetry-8.6 {a netlist without the driver's subcircuit fails} -body {
    symmetry::measure [file join $cases symmetry_extracted.spice] padriver
} -returnCodes error -match glob -result {*padriver*}

# Chain bench of the driver with the mixer on the schematic at tt, with
# extra elements before the mixer, printing the 2.45 GHz line of each half
proc chain_with {name extra} {
    global root scratch
    set head [join [list [kit::header tt] ".include [file normalize [file join $root build netlist padriver.spice]]" \
                       ".include [file normalize [file join $root build netlist mixer.spice]]"] \n]
    set deck [kit::bench_deck [file join $root benches padriver chain.sp] $head "chain bench"]
    regsub {\nXDUT} $deck "\n[join $extra \n]\nXDUT" deck
    regsub {linearize v\(out\)} $deck "linearize v(out) v(rfp) v(rfn)" deck
    regsub {print gain_db} $deck "let rfp_mvpk = 1000*amplitude(v(rfp)\[first,last\], 2.45e9)\nlet rfn_mvpk = 1000*amplitude(v(rfn)\[first,last\], 2.45e9)\nprint rfp_mvpk rfn_mvpk\nprint gain_db" deck
    return [kit::printed [kit::run [file join $scratch $name] run $deck]]
}

test symmetry-8.7 {1 fF more at INP moves the mixer's halves apart by more than 0.05 dB and at most 0.1 dB in the chain on the schematic} -body {
    set base [halves [chain_with chain_base {}]]
    set moved [halves [chain_with chain_moved {"CX rfp 0 1f"}]]
    puts "symmetry-8.7: halves [format %+.4f $base] dB, with 1 fF at INP [format %+.4f $moved] dB"
    expr {abs($moved - $base) > 0.05 && abs($moved - $base) <= 0.1}
} -result 1

test symmetry-9.1 {0.13 fF more from LOP to RFP gives about 0.5 mV of LO feedthrough in the hv mixer on the schematic} -body {
    set values [bench_with hv_coupling loft.sp {"CX lop rfp 0.13f"} mixer_hv]
    puts "symmetry-9.1: LO feedthrough [format %.3f [dict get $values lo_mvpk]] mV"
    expr {[dict get $values lo_mvpk] > 0.35 && [dict get $values lo_mvpk] < 0.65}
} -result 1

test symmetry-9.2 {1.07 fF more at RFP moves the hv mixer's halves apart by about 0.1 dB on the schematic} -body {
    set base [halves [bench_with hv_rf_base gain.sp {} mixer_hv]]
    set moved [halves [bench_with hv_rf_moved gain.sp {"CX rfp 0 1.07f"} mixer_hv]]
    puts "symmetry-9.2: halves [format %+.4f $base] dB, with 1.07 fF at RFP [format %+.4f $moved] dB"
    expr {abs($moved - $base) > 0.07 && abs($moved - $base) < 0.13}
} -result 1

test symmetry-9.3 {100 fF more at LOP moves neither the hv mixer's LO feedthrough by 0.5 mV nor its halves by 0.1 dB} -body {
    set feedthrough [dict get [bench_with hv_lo_loft loft.sp {"CX lop 0 100f"} mixer_hv] lo_mvpk]
    set moved [halves [bench_with hv_lo_gain gain.sp {"CX lop 0 100f"} mixer_hv]]
    set base [halves [bench_with hv_lo_base gain.sp {} mixer_hv]]
    puts "symmetry-9.3: LO feedthrough [format %.2e $feedthrough] mV, halves moved [format %+.4f [expr {$moved - $base}]] dB"
    expr {$feedthrough < 0.5 && abs($moved - $base) < 0.1}
} -result 1

test symmetry-9.4 {the hv mixer's limits come from its own rows} -body {
    symmetry::limits [list [file join $root signoff mixer_hv.limits.toml] [file join $root signoff mixer_hv.toml]]
} -result {lo 100 rf 10}

# Run the command line tool from the project's root, where it finds the
# rows of signoff/CELL.toml; returns its exit code and lines
#
# Tcl adds a line of its own to the output of a failing command, so it is
# taken off.
proc symmetry_command {args} {
    global root
    set here [pwd]
    cd $root
    set status [catch {exec tclsh [file join $root corbleed corbleed] symmetry {*}$args 2>@1} output options]
    cd $here
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code [split [string trim $output] \n]]
}

# Copy of the case with its subcircuit renamed to the hv mixer
proc hv_case {} {
    global cases scratch
    set handle [open [file join $cases symmetry_extracted.spice]]
    set text [read $handle]
    close $handle
    set path [file join $scratch symmetry_extracted_hv.spice]
    set handle [open $path w]
    puts -nonewline $handle [string map {".subckt mixer " ".subckt mixer_hv " sg13_lv_nmos sg13_hv_nmos} $text]
    close $handle
    return $path
}

test symmetry-10.1 {-c mixer_hv reads the hv mixer's subcircuit and judges it against the hv mixer's rows} -body {
    lassign [symmetry_command -c mixer_hv -n [hv_case]] code lines
    puts "symmetry-10.1: [join $lines {; }]"
    list $code [lrange $lines 1 end]
} -result {0 {{symmetry: worst pair against its limit: RF} {lo_cap_ff = 13.4} {lo_cap_mismatch_pct = 14.9254} {rf_cap_ff = 20.9} {rf_cap_mismatch_pct = 5.26316} {lo_rf_coupling_mismatch_ff = 0.3}}}

test symmetry-10.2 {without -c the cell is the mixer, whose subcircuit the hv case lacks} -body {
    symmetry_command -n [hv_case]
} -result {1 {{corbleed: symmetry: no subcircuit 'mixer' with its .ends in the netlist}}}

test symmetry-10.3 {-c mixer_hv on a netlist of the mixer alone fails} -body {
    symmetry_command -c mixer_hv -n [file join $cases symmetry_extracted.spice]
} -result {1 {{corbleed: symmetry: no subcircuit 'mixer_hv' with its .ends in the netlist}}}

test symmetry-10.4 {a cell without symmetry figures is refused with the cells that have them} -body {
    symmetry_command -c oscillator -n [hv_case]
} -result {2 {{corbleed: symmetry: no symmetry figures for cell oscillator; the cells are mixer, mixer_hv, lobuf, padriver}}}

test symmetry-10.5 {measure refuses a cell without symmetry figures} -body {
    symmetry::measure [hv_case] oscillator
} -returnCodes error -result {no symmetry figures for cell oscillator}

cleanupTests

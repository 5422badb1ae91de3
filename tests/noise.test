# Tests of the noise sources and the noise figure

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root corbleed lib kit.tcl]
source [file join $root corbleed lib netlist.tcl]
source [file join $root corbleed lib sizing.tcl]
source [file join $root corbleed lib check_sizing.tcl]
source [file join $root corbleed lib noise.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory noise_scratch]

# Mixer of the extracted-style case
proc case_mixer {} {
    return [noise::mixer [file join $::cases noise_extracted.spice] mixer]
}

# Plots of a raw case file
proc case_plots {name} {
    return [noise::read_raw [file join $::cases $name.ascii]]
}

# Header of the kit at tt in the scratch folder
proc tt_header {} {
    set path [file join $::scratch header.spice]
    netlist::save "[kit::header tt]\n" $path
    return $path
}

# Relative difference of two numbers
proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

test noise-1.1 {parallel devices with swapped drain and source form one group, a dummy none} -body {
    set mixer [case_mixer]
    list [lmap group [dict get $mixer groups] {dict get $group label}] [dict get $mixer shorted]
} -result {{{sg13_lv_nmos gate IFP, DN1-VSS (2)} {sg13_lv_nmos gate LOP, DN1-RFP (1)} {rppd RFP-VDD (1)}} x3}

test noise-1.2 {a group's source sits on its first device's pieces, mapped to the bench} -body {
    set mixer [case_mixer]
    set group [lindex [dict get $mixer groups] 0]
    lmap node [dict get $group nodes] {noise::node $node [dict get $mixer ports]}
} -result {xdut.dn1__a_1t2 xdut.vss__label0xt1}

test noise-1.3 {a port is the bench's net} -body {
    list [noise::node RFP {VDD VSS RFP}] [noise::node VSS {VDD VSS RFP}]
} -result {rfp 0}

test noise-1.4 {wiring resistors below 1 Gohm are kept, the 1e15 ohm tie is not} -body {
    lmap resistor [dict get [case_mixer] wiring] {list [dict get $resistor name] [dict get $resistor ohm]}
} -result {{rw0 43.6252} {rw1 0.5}}

test noise-1.5 {a wiring resistor just under 1 Gohm is kept, one at 1 Gohm is not} -body {
    lmap resistor [noise::wiring {{Rw1 a b 0.999e9} {Rw2 a b 1e9}}] {dict get $resistor name}
} -result rw1

test noise-1.6 {a device of a model without a source is refused} -body {
    noise::devices {{X9 a b c d nokit_nmos w=1u l=1u}}
} -returnCodes error -result {device X9 has the model 'nokit_nmos', which corbleed gives no noise source}

test noise-1.7 {a transistor with three nodes is refused} -body {
    noise::devices {{X9 a b c sg13_lv_nmos w=1u l=1u}}
} -returnCodes error -result {device X9 of sg13_lv_nmos has 3 nodes, not 4}

test noise-1.8 {a wiring resistor without a value is refused} -body {
    noise::wiring {{Rw9 a b}}
} -returnCodes error -match glob -result {wiring resistor Rw9 has no value in ohm*}

test noise-1.9 {a netlist without the mixer is refused} -body {
    noise::subcircuit ".subckt other a b\n.ends" mixer
} -returnCodes error -result {no subcircuit 'mixer' with its .ends in the netlist}

test noise-1.10 {a port that the bench does not drive is refused} -body {
    noise::instance {VDD VSS TRIM} mixer
} -returnCodes error -result {the mixer has the port TRIM, which the noise bench does not drive}

test noise-2.1 {16 phases give 9 LO levels, the balanced point first and both peaks} -body {
    set levels [noise::levels]
    list [llength $levels] [lindex $levels 0] [lindex [lsort -real $levels] 0] [lindex [lsort -real $levels] end]
} -result {9 0.000000 -0.600000 0.600000}

test noise-3.1 {the raw reader reads real and complex plots, names with spaces whole} -body {
    set plots [case_plots noise_frozen]
    list [llength $plots] [noise::vector [lindex $plots 0] {onoise_n.xdut.x4.nr1_body thermal noise}] \
        [lindex [noise::vector [lindex $plots 1] v(rfp)] 0]
} -result {2 {2.000000000000000e-09 1.000000000000000e-09} {3.000000000000000e+02 4.000000000000000e+02}}

test noise-3.2 {a garbled value fails the reader} -body {
    case_plots noise_garbled
} -returnCodes error -match glob -result {*plot 'AC Analysis' holds '3.0e+02;4.0e+02' at point 0}

test noise-3.3 {a missing raw file fails the reader} -body {
    noise::read_raw [file join $cases no_such.raw]
} -returnCodes error -match glob -result {*no_such.raw is missing}

test noise-3.4 {a plot cut short fails the reader} -body {
    set handle [open [file join $cases noise_frozen.ascii]]
    set text [read $handle]
    close $handle
    set path [file join $scratch short.raw]
    netlist::save [string range $text 0 end-60] $path
    noise::read_raw $path
} -returnCodes error -match glob -result {*plot 'AC Analysis' holds 7 values, not 2 points of 3 variables}

test noise-3.5 {a text without a plot fails the reader} -body {
    set path [file join $scratch empty.raw]
    netlist::save "Error: no such vector\n" $path
    noise::read_raw $path
} -returnCodes error -match glob -result {*holds no plot}

test noise-3.6 {a device's total is its shortest vector} -body {
    set plot [lindex [case_plots noise_frozen] 0]
    dict get [noise::device_densities $plot] x0
} -result {3.000000000000000e-09 2.000000000000000e-09}

test noise-3.7 {a .noise plot without a device's vector fails the sizing} -body {
    set plots [case_plots noise_missing]
    set densities [noise::device_densities [lindex $plots 0]]
    noise::group_density [list $densities [lindex $plots 0]] [list $densities [lindex $plots 0]] \
        [list {{300 400} {100 0}} {{0 0} {0 100}}] {x0 x1}
} -returnCodes error -result {plot 'Noise Spectral Density Curves' has no noise of the device X1}

test noise-3.8 {a .noise plot without the output spectrum fails the shares} -body {
    noise::shares [lindex [case_plots noise_frozen] 1] {}
} -returnCodes error -result {plot 'AC Analysis' has no vector onoise_spectrum}

test noise-4.1 {a group's density is its devices' noise at both outputs over the transfer, by hand} -body {
    set plots [case_plots noise_frozen]
    set noise [list [noise::device_densities [lindex $plots 0]] [lindex $plots 0]]
    set ac [lindex $plots 1]
    set densities [noise::group_density $noise $noise [list [noise::vector $ac v(rfp)] [noise::vector $ac v(rfn)]] {x0 x1}]
    list [near [lindex $densities 0] 8e-23 1e-9] [near [lindex $densities 1] 8e-22 1e-9]
} -result {1 1}

test noise-4.2 {a group whose unit current reaches neither output fails} -body {
    set plot [lindex [case_plots noise_frozen] 0]
    set noise [list [noise::device_densities $plot] $plot]
    noise::group_density $noise $noise [list {{0 0} {0 0}} {{0 0} {0 0}}] {x0}
} -returnCodes error -result {the unit current across x0 reaches neither output}

test noise-4.3 {shares split the pair's noise among a group, the source and the rest, by hand} -body {
    set plot [lindex [case_plots noise_frozen] 0]
    lassign [noise::shares $plot [list [dict create label input instances {x0 x1}]]] total shares
    lmap value [list $total {*}[dict values $shares]] {format %.3g [lindex $value 0]}
} -result {2.5e-17 1e-17 5e-18 1e-17}

test noise-5.1 {the larger share is picked whichever comes first} -body {
    list [noise::largest {switch 2e-17 load 1e-17}] [noise::largest {load 1e-17 switch 2e-17}]
} -result {switch switch}

test noise-5.2 {no share to pick from fails} -body {
    noise::largest {}
} -returnCodes error -result {no share to pick the largest of}

test noise-5.3 {a group's density is taken where it adds more, in both orders} -body {
    set table [dict create 0.0 [dict create shares {a {1e-17 0 2e-17} b {3e-17 0 1e-17}}]]
    set swapped [dict create 0.0 [dict create shares {a {2e-17 0 1e-17} b {1e-17 0 3e-17}}]]
    list [noise::choices $table 2] [noise::choices $swapped 2]
} -result {{end 0} {0 end}}

test noise-5.4 {densities within a factor of 2 give their geometric mean, in both orders} -body {
    lmap densities {{1e-23 0 1.99e-23} {1.99e-23 0 1e-23}} {format %.4g [noise::white $densities 0]}
} -result {1.411e-23 1.411e-23}

test noise-5.5 {densities just past a factor of 2 give the chosen one, in both orders} -body {
    list [noise::white {1e-23 0 2.01e-23} end] [noise::white {2.01e-23 0 1e-23} 0] [noise::white {1e-23 0 2.01e-23} 0]
} -result {2.01e-23 2.01e-23 1e-23}

test noise-6.1 {a density 1.01 dB above or below .noise fails the static check, 0.99 dB passes} -body {
    set results {}
    foreach db {1.01 -1.01 0.99 -0.99} {
        lappend results [lindex [noise::agree [expr {1e-16 * 10 ** ($db / 10)}] 1e-16] 1]
    }
    set results
} -result {0 0 1 1}

test noise-6.2 {a density that is not positive cannot be compared} -body {
    noise::agree 0 1e-16
} -returnCodes error -match glob -result {no agreement of a density*}

test noise-6.3 {a check line of a miss starts with MISS, a pass does not} -body {
    set row [dict create band {2.15e9 2.75e9} reference 1e-16 density 7e-17 bins 877 difference -1.55 ok 0]
    list [noise::check_line switched 0.600000 $row] [string match MISS* [noise::check_line switched 0.600000 [dict set row ok 1]]]
} -result {{MISS switched LO (0.600000 V), 2150 to 2750 MHz: .noise 1e-16, transient 7e-17 V^2/Hz over 877 bins, -1.55 dB} 0}

test noise-10.1 {the spread is the greatest less the least, whatever the order} -body {
    lmap values {{14.1 14.5 13.9} {13.9 14.1 14.5} {14.5 13.9 14.1}} {format %.3f [noise::spread $values]}
} -result {0.600 0.600 0.600}

test noise-10.2 {a run log without the noise figure fails the report} -body {
    set path [file join $scratch figure.log]
    netlist::save "out_nv = 8.0\nsource_nv = 1.4\ncg_emf_db = -2.2\nrecord_ns = 1463\nbins = 877\n" $path
    noise::logged $path
} -returnCodes error -match glob -result {*printed no value of nf_ssb_db}

test noise-10.3 {a missing run log fails the report} -body {
    noise::logged [file join $scratch no_such.log]
} -returnCodes error -match glob -result {*no_such.log is missing}

test noise-10.4 {the report names the mean, the spread and each sweep point's trend} -body {
    set values [dict create nf_ssb_db 14.0 out_nv 8.0 source_nv 1.4 cg_emf_db -2.2 record_ns 1462.857 bins 877]
    set runs {}
    foreach run {1 2 3 4 5} figure {14.0 14.2 13.8 14.1 13.9} {
        lappend runs $run [dict replace $values nf_ssb_db $figure]
    }
    set text [noise::report $runs {{noise: shares}} {{noise-check: PASS}} [list ratio00_on $values ratio30_off $values ratio60_on $values] abc1234]
    list [regexp {mean is 14.00 dB and the spread \(greatest less least\) is 0.40 dB over 5 runs} $text] \
        [regexp {\| 30 % \| off \| 14.00 \| -2.20 \| 8.000 \| does not improve \|} $text] \
        [regexp {\| 60 % \| on \| 14.00 \| -2.20 \| 8.000 \| falls with more bleeding \|} $text] \
        [regexp {commit abc1234} $text]
} -result {1 1 1 1}

test noise-11.1 {a sample count that is not a power of two is refused with a clear error} -body {
    list [catch {exec tclsh [file join $root corbleed corbleed] noise -s 1000 -o [file join $scratch cli]} message] $message
} -match glob -result {1 *noise: -s takes a power of two of at least 4096 samples, split into 4 records, not '1000'*}

test noise-11.2 {a missing netlist is refused with a clear error} -body {
    list [catch {exec tclsh [file join $root corbleed corbleed] noise -n [file join $scratch none.spice] -o [file join $scratch cli]} message] $message
} -match glob -result {1 *noise: *none.spice is missing*}

test noise-7.1 {the trnoise amplitude of a density, by hand} -body {
    format %.6g [noise::amplitude 2e-17 1e-11]
} -result 0.001

test noise-7.2 {a negative density has no amplitude} -body {
    noise::amplitude -1e-17 1e-11
} -returnCodes error -match glob -result {no trnoise amplitude*}

test noise-7.3 {the band density of flat FFT amplitudes, by hand} -body {
    # 1024 samples at 1 ns: bins 103 to 204 of 976.5625 kHz lie from 100 to
    # 200 MHz, and each holds 1e-12 V^2 times 1.024 us over 2
    set amplitudes [lrepeat 513 1e-6]
    lassign [noise::band_density $amplitudes 1024 1e-9 {100e6 200e6}] density bins
    list [format %.6g $density] $bins
} -result {5.12e-19 102}

test noise-7.4 {a band without a bin fails} -body {
    noise::band_density [lrepeat 513 1e-6] 1024 1e-9 {100.1e6 100.2e6}
} -returnCodes error -result {no FFT bin between 100.1e6 and 100.2e6 Hz}

test noise-7.5 {the sources clamp their LO table at both ends and sort it} -body {
    set groups [list [dict create nodes {a b}]]
    set table [dict create 0.5 [dict create densities {{4e-18 0 4e-18}} shares {g {1 0 0}}] \
                   -0.5 [dict create densities {{1e-18 0 1e-18}} shares {g {1 0 0}}]]
    lindex [noise::source_lines $groups $table {} 1e-11] 1
} -result {BNZ1 xdut.a xdut.b I = v(nz1) * pwl(v(lop,lon), -10, 1, -0.5, 1, 0.5, 2, 10, 2)}

test noise-8.1 {a trnoise voltage sized for 1e-16 V^2/Hz reads it back in both bands within 0.5 dB} -body {
    # 262144 samples put 2340 bins in the lower band, a standard deviation of
    # 0.09 dB; 16384 samples failed about one run in six
    set step [expr {1.0 / 350e6 / 128}]
    set deck [join [list "trnoise density" "VN n 0 dc 0 trnoise([noise::amplitude 1e-16 $step] $step 0 0)" "RN n 0 1k" \
        ".control" "tran $step [expr {2.0 / 350e6 + 262143 * $step}] [expr {2.0 / 350e6}] $step" "linearize v(n)" \
        "set specwindow=none" "fft v(n)" "let amplitude = mag(v(n))" "set filetype=ascii" "write spectrum.raw amplitude" \
        ".endc" ".end"] \n]
    kit::run [file join $scratch trnoise] trnoise $deck spectrum.raw
    set plot [lindex [noise::read_raw [file join $scratch trnoise spectrum.raw]] 0]
    lmap band [dict values $noise::check_bands] {
        expr {abs(10 * log10([lindex [noise::band_density [noise::vector $plot amplitude] 262144 $step $band] 0] / 1e-16)) < 0.5}
    }
} -result {1 1}

# Output density of the source alone on the schematic with the LO running,
# every device source off; run once for the tests that read it
proc source_alone {} {
    global scratch root
    if {![info exists ::source_alone]} {
        set header [tt_header]
        set netlist [file join $root build netlist mixer.spice]
        set mixer [noise::size_sources [noise::mixer $netlist mixer] $header [file join $scratch sizing]]
        set ::source_alone [lindex [noise::output_density $mixer $header [file join $scratch source] run 290 \
                                        [expr {65536 / $noise::records}] [list $noise::band] 0 $noise::records] 0 0]
    }
    return $::source_alone
}

# 2.45 GHz output of the gain bench on the schematic with its IF tone moved
# to another frequency, in mV peak
proc gain_bench_rf {frequency} {
    global scratch root
    set deck [sizecheck::gain_deck [file join $root benches mixer gain.sp] [file normalize [file join $root build netlist mixer.spice]] tt]
    if {![regsub {fif=350e6} $deck "fif=$frequency" deck]} {
        error "the gain bench has no fif=350e6"
    }
    set values [kit::printed [kit::run [file join $scratch gain_$frequency] gain $deck]]
    return [dict get [kit::expect $values rf_mvpk "gain bench at $frequency Hz"] rf_mvpk]
}

# Output density of the source's 4kTR through gains from its EMF (40 mV peak)
proc through {gains} {
    set sum 0.0
    foreach rf $gains {
        set sum [expr {$sum + ($rf / 40.0) ** 2}]
    }
    return [expr {4 * $noise::boltzmann * 290 * 200 * $sum}]
}

test noise-9.1 {the source alone at the output, against 4kTR times the gain bench's squared gain from the EMF, within 1 dB} -body {
    set hand [through [list [gain_bench_rf 350e6]]]
    set difference [expr {10 * log10([source_alone] / $hand)}]
    puts "noise-9.1: source alone [format %.3g [source_alone]] V^2/Hz, 4kTR G^2 [format %.3g $hand] V^2/Hz, [format %+.2f $difference] dB"
    expr {abs($difference) <= 1.0}
} -result 1

test noise-9.2 {the source alone at the output, against 4kTR times the squared gains of the bands that reach 2.45 GHz, within 1 dB} -body {
    # Tones at 350 MHz and 4.55 GHz reach 2.45 GHz through the LO, and tones
    # at 3.85 and 8.75 GHz through its third harmonic
    set gains [lmap frequency {350e6 4.55e9 3.85e9 8.75e9} {gain_bench_rf $frequency}]
    set hand [through $gains]
    set difference [expr {10 * log10([source_alone] / $hand)}]
    puts "noise-9.2: 2.45 GHz from the four bands [join [lmap rf $gains {format %.2f $rf}] {, }] mV,\
        source alone [format %.3g [source_alone]] V^2/Hz, 4kTR sum of G^2 [format %.3g $hand] V^2/Hz, [format %+.2f $difference] dB"
    expr {abs($difference) <= 1.0}
} -result 1

# Records of a small trnoise voltage, 1024 samples at 1 ns, in folders of
# their own; returns the folders and the logs
proc trnoise_records {name count} {
    global scratch
    set deck [join [list "trnoise record" "VN n 0 dc 0 trnoise([noise::amplitude 1e-16 1e-9] 1e-9 0 0)" "RN n 0 1k" \
        ".control" "tran 1e-9 [expr {1e-8 + 1023e-9}] 1e-8 1e-9" "linearize v(n)" "let samples = length(time)" "print samples" \
        "set specwindow=none" "fft v(n)" "let amplitude = mag(v(n))" "set filetype=ascii" "write spectrum.raw amplitude" \
        ".endc" ".end"] \n]
    set runs {}
    for {set record 1} {$record <= $count} {incr record} {
        lappend runs [list [file join $scratch $name record$record] output $deck spectrum.raw]
    }
    return [list [lmap run $runs {lindex $run 0}] [kit::run_all $runs]]
}

test noise-12.1 {the band density of records is the mean of theirs, with the bins of all} -body {
    lassign [trnoise_records mean 2] folders logs
    set one [lmap folder $folders log $logs {noise::record_densities [list $folder] [list $log] 1024 1e-9 {{100e6 400e6}}}]
    set both [noise::record_densities $folders $logs 1024 1e-9 {{100e6 400e6}}]
    set mean [expr {([lindex $one 0 0 0] + [lindex $one 1 0 0]) / 2}]
    list [expr {abs([lindex $both 0 0] / $mean - 1) < 1e-12}] [lindex $both 0 1] [expr {[lindex $one 0 0 1] + [lindex $one 1 0 1]}]
} -result {1 614 614}

test noise-12.2 {a record that recorded fewer samples fails the figure} -body {
    lassign [trnoise_records short 2] folders logs
    lset logs 1 [regsub {samples\s*=\s*\S+} [lindex $logs 1] {samples = 1023}]
    noise::record_densities $folders $logs 1024 1e-9 {{100e6 400e6}}
} -returnCodes error -match glob -result {noise record *record2 recorded 1023 samples, not 1024}

test noise-12.3 {a record without its spectrum fails the figure} -body {
    lassign [trnoise_records lost 2] folders logs
    file delete [file join [lindex $folders 0] spectrum.raw]
    noise::record_densities $folders $logs 1024 1e-9 {{100e6 400e6}}
} -returnCodes error -match glob -result {noise record *record1 wrote no spectrum.raw}

test noise-12.4 {a record that printed no sample count fails the figure} -body {
    lassign [trnoise_records count 1] folders logs
    noise::record_densities $folders [list "no count here"] 1024 1e-9 {{100e6 400e6}}
} -returnCodes error -match glob -result {noise record *record1: ngspice printed no value of samples}

test noise-12.5 {a record whose spectrum is cut short fails the figure} -body {
    lassign [trnoise_records cut 1] folders logs
    noise::record_densities $folders $logs 2048 1e-9 {{100e6 400e6}}
} -returnCodes error -match glob -result {noise record *record1 recorded 1024 samples, not 2048}

cleanupTests

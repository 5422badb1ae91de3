# Cascoded mixer on sg13_hv

namespace eval mixer_hv {
    variable ports {VDD VSS IFP IFN LOP LON RFP RFN IBIAS}
    variable n sg13_hv_nmos
    variable p sg13_hv_pmos

    # Reference current into IBIAS in uA, and the branches beside it that
    # mirror it 1:1 (the VBP diode, the VLO sink and the cascode replica)
    variable reference 10.0
    variable branches 3

    # Tones of the prediction, in Hz
    variable f_if 350e6
    variable f_lo 2.1e9
    variable f_rf 2.45e9

    # Points over a quarter LO period in the switching efficiency
    variable steps 24

    # Passes of sizing, each from the operating point of the last
    variable passes 4

    # Highest drain-source voltage of the hv devices, in V
    variable vds_rating 3.3

    # Body effect of sg13_hv_nmos, which the tables leave out: the
    # threshold rises by gamma (sqrt(phi + VSB) - sqrt(phi)). The values fit
    # an operating point of a 20 um by 0.45 um device at tt within 2 mV
    # from VSB 0 to 2 V (a rise of 94, 171, 239 and 300 mV at 0.5, 1, 1.5
    # and 2 V), and are used at every corner.
    variable gamma 0.383
    variable phi 0.8

    # Allowed error of the predicted headroom at the low supply, in V
    variable headroom_tolerance 0.05

    # Design inputs: each scalar's unit and range, and the keys of each group
    variable scalars {
        budget {uA 0 1e6}
        bleed_ratio {"" 0 1}
        lo_drive {V 0 2.4}
        output_load {fF 0 1e6}
        transconductor_vds {V 0 3.3}
        lo_drop {V 0 3.3}
    }
    variable groups {
        supply {nominal low high}
        input {gm_id length fingers}
        bleed {gm_id length fingers}
        cascode {gm_id length fingers units}
        switch {gm_id length fingers units}
        match {ohm width}
        gate_bias {ohm width}
        lo_bias {ohm width}
        load {ohm width}
        cascode_bias {width}
        lo_reference {width}
        coupling {width length}
        vbn_bypass {width length}
        vbp_bypass {width length}
        vlo_bypass {width length}
        vcas_bypass {width length}
    }

    # Device groups of the sized design: kind and kit model
    variable kinds {
        input {transistor sg13_hv_nmos}
        cascode {transistor sg13_hv_nmos}
        switch {transistor sg13_hv_nmos}
        bleed {transistor sg13_hv_pmos}
        bias_nmos {transistor sg13_hv_nmos}
        bias_pmos {transistor sg13_hv_pmos}
        replica {transistor sg13_hv_nmos}
        cascode_bias {resistor rppd}
        lo_reference {resistor rppd}
        match {resistor rppd}
        gate_bias {resistor rppd}
        lo_bias {resistor rppd}
        load {resistor rppd}
        coupling {capacitor cap_cmim}
        vbn_bypass {capacitor cap_cmim}
        vbp_bypass {capacitor cap_cmim}
        vlo_bypass {capacitor cap_cmim}
        vcas_bypass {capacitor cap_cmim}
    }

    # Instance, group and nodes of every device in the cell: transistors
    # d g s b, resistors their two ends, capacitors top plate then bottom.
    # DN1 and DN2 are the transconductor drains and CN1 and CN2 the cascode
    # drains, which the headroom rows read by name.
    variable devices {
        XM1  input        {DN1 IFP VSS VSS}
        XM2  input        {DN2 IFN VSS VSS}
        XMC1 cascode      {CN1 VCAS DN1 VSS}
        XMC2 cascode      {CN2 VCAS DN2 VSS}
        XM3  switch       {RFP LOP CN1 VSS}
        XM4  switch       {RFN LON CN1 VSS}
        XM5  switch       {RFP LON CN2 VSS}
        XM6  switch       {RFN LOP CN2 VSS}
        XMP1 bleed        {DN1 GP1 VDD VDD}
        XMP2 bleed        {DN2 GP2 VDD VDD}
        XMB1 bias_nmos    {IBIAS IBIAS VSS VSS}
        XMB2 bias_nmos    {VBP IBIAS VSS VSS}
        XMB3 bias_nmos    {VLO IBIAS VSS VSS}
        XMP3 bias_pmos    {VBP VBP VDD VDD}
        XMP4 bias_pmos    {VCAS VBP VDD VDD}
        XMCR replica      {VCAS VCAS NCR VSS}
        XRCR cascode_bias {NCR VSS}
        XRLO lo_reference {VDD VLO}
        XR1  match        {IFP IBIAS}
        XR2  match        {IFN IBIAS}
        XR3  gate_bias    {GP1 VBP}
        XR4  gate_bias    {GP2 VBP}
        XR5  lo_bias      {LOP VLO}
        XR6  lo_bias      {LON VLO}
        XR7  load         {VDD RFP}
        XR8  load         {VDD RFN}
        XC1  coupling     {GP1 IFP}
        XC2  coupling     {GP2 IFN}
        XC3  vbn_bypass   {IBIAS VSS}
        XC4  vbp_bypass   {VBP VDD}
        XC5  vlo_bypass   {VLO VDD}
        XC6  vcas_bypass  {VCAS VSS}
    }
}

# Check every design input of the hv mixer
proc mixer_hv::check_inputs {design {where design}} {
    variable scalars
    variable groups
    variable kinds
    design::check_cell $design $where
    foreach key [dict keys $design] {
        if {$key ni {cell kit} && ![dict exists $scalars $key] && ![dict exists $groups $key]} {
            error "$where: unknown key '$key'"
        }
    }
    dict for {key range} $scalars {
        if {![dict exists $design $key]} {
            error "$where: missing key '$key'"
        }
        lassign $range unit low high
        design::number [dict get $design $key] "$where: $key" $low $high $unit
    }
    dict for {group keys} $groups {
        if {![dict exists $design $group]} {
            error "$where: missing group '$group'"
        }
        set values [dict get $design $group]
        if {[catch {dict size $values}]} {
            error "$where: group '$group' is not a dict"
        }
        foreach key [dict keys $values] {
            if {$key ni $keys} {
                error "$where: group '$group' has unknown key '$key'"
            }
        }
        foreach key $keys {
            if {![dict exists $values $key]} {
                error "$where: group '$group' is missing key '$key'"
            }
            set value [dict get $values $key]
            set what "$where: $group $key"
            set kind [expr {[dict exists $kinds $group] ? [lindex [dict get $kinds $group] 0] : ""}]
            switch -- $key {
                fingers - units {design::count $value $what}
                gm_id {design::number $value $what 0 40 1/V}
                ohm {design::number $value $what 0 1e7 ohm}
                default {
                    if {$group eq "supply"} {
                        design::number $value "$what supply" 0 10 V
                        continue
                    }
                    lassign [dict get $::design::limits $kind $key] low high
                    design::number $value $what $low $high um {low high}
                }
            }
        }
    }
    set supply [dict get $design supply]
    if {!([dict get $supply low] <= [dict get $supply nominal] && [dict get $supply nominal] <= [dict get $supply high])} {
        error "$where: supply low, nominal and high must rise in that order, not [dict get $supply low], [dict get $supply nominal] and [dict get $supply high] V"
    }
}

# Transistor group of a number of fingers of one width
proc mixer_hv::transistor {finger_width length fingers {units 1}} {
    return [dict create finger_width $finger_width length $length fingers $fingers units $units]
}

# Resistance in ohm of a sized resistor group
proc mixer_hv::ohms {sizes} {
    return [sizing::rppd_ohm [dict get $sizes width] [dict get $sizes length]]
}

# Resistor group of a resistance at a width
proc mixer_hv::resistor {ohm width what} {
    return [dict create width $width length [sizing::rppd_length $ohm $width $what]]
}

# Threshold rise of an hv NMOS whose source sits above its bulk
proc mixer_hv::body {vsb} {
    variable gamma
    variable phi
    return [expr {$gamma * (sqrt($phi + max($vsb, 0.0)) - sqrt($phi))}]
}

# VDS as the tables hold it: at least their least VDS, at most their
# greatest, which the rating check refuses beyond
proc mixer_hv::held {device vds} {
    lassign [tables::grid $device vds] low high
    return [expr {min(max($vds, $low), $high)}]
}

# Sizes of a group as the tables can hold them. A finger narrower than the
# tables' least is looked up at the least width with its own current density.
proc mixer_hv::tabled {tables device corner sizes} {
    set least [lindex [tables::grid $device finger_widths] 0]
    if {[dict get $sizes finger_width] >= $least} {
        return $sizes
    }
    set scale [expr {[dict get $sizes finger_width] / $least}]
    return [dict create finger_width $least length [dict get $sizes length] fingers [dict get $sizes fingers] \
                units [expr {[dict get $sizes units] * $scale}]]
}

# Table row of a group at a bias, the source at VSB above the bulk
proc mixer_hv::row {tables device corner sizes vds vgs {vsb 0.0}} {
    set ceiling [lindex [tables::grid $device vgs] 1]
    set vgs [expr {min(max($vgs - [body $vsb], 0.0), $ceiling)}]
    return [sizing::row $tables $device $corner [tabled $tables $device $corner $sizes] [held $device $vds] $vgs]
}

# Drain current in uA of a group at a bias
proc mixer_hv::current {tables device corner sizes vds vgs {vsb 0.0}} {
    set sizes [tabled $tables $device $corner $sizes]
    return [expr {[sizing::width $sizes] * [dict get [row $tables $device $corner $sizes $vds $vgs $vsb] ID/W]}]
}

# VGS of a group at a current in uA, or of a diode when VDS is "vgs"
proc mixer_hv::vgs {tables device corner sizes vds current {vsb 0.0}} {
    set sizes [tabled $tables $device $corner $sizes]
    set drain [expr {$vds eq "vgs" ? "vgs" : [held $device $vds]}]
    return [expr {[tables::vgs_for $tables $device $corner [dict get $sizes finger_width] [dict get $sizes length] \
                       $drain [expr {$current / [sizing::width $sizes]}]] + [body $vsb]}]
}

# Finger counts of the transconductors and bleed units from the budget
proc mixer_hv::counts {inputs} {
    variable reference
    variable branches
    set per_unit [dict get $inputs input fingers]
    set side [expr {([dict get $inputs budget] - (1 + $branches) * $reference) / 2.0}]
    set input [expr {$per_unit * int(floor($side / ($reference * $per_unit) + 1e-9))}]
    if {$input < $per_unit} {
        error "a budget of [dict get $inputs budget] uA leaves [format %.4g $side] uA for each side, less than one input unit of [expr {$per_unit * $reference}] uA"
    }
    set bleed [sizing::bleed_units [dict get $inputs bleed_ratio] [expr {$input * $reference}] $reference $input]
    if {$bleed < 1} {
        error "a bleed ratio of [dict get $inputs bleed_ratio] leaves no bleed unit, and the hv mixer always has its bleed PMOS"
    }
    return [dict create input $input bleed $bleed]
}

# Sized design of the inputs, with the prediction at tt and the nominal
# supply, and the headroom and rating checked at the ends of the supply
proc mixer_hv::size {inputs tables {corner tt} {vdd ""}} {
    variable n
    variable p
    variable passes
    variable reference
    if {$vdd eq ""} {
        set vdd [dict get $inputs supply nominal]
    }
    set counts [counts $inputs]
    set design [dict create cell [dict get $inputs cell] kit [dict get $inputs kit]]

    # Size the resistors and capacitors
    foreach group {match gate_bias lo_bias load} {
        dict set design $group [resistor [dict get $inputs $group ohm] [dict get $inputs $group width] "$group resistor"]
    }
    dict set design cascode_bias [resistor [expr {1e6 * [dict get $inputs transconductor_vds] / $reference}] \
                                      [dict get $inputs cascode_bias width] "cascode bias resistor"]
    dict set design lo_reference [resistor [expr {1e6 * [dict get $inputs lo_drop] / $reference}] \
                                      [dict get $inputs lo_reference width] "LO reference resistor"]
    foreach group {coupling vbn_bypass vbp_bypass vlo_bypass vcas_bypass} {
        dict set design $group [dict create width [dict get $inputs $group width] length [dict get $inputs $group length]]
    }

    # Guess the operating point
    set dn [dict get $inputs transconductor_vds]
    set cn [expr {$vdd / 2.0}]
    set vrf [expr {$vdd - 0.3}]
    set input_current [expr {$reference * [dict get $counts input]}]
    set cascode_current [expr {$reference * ([dict get $counts input] - [dict get $counts bleed])}]
    set unit_current $reference
    set finger_current $reference
    set last {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        set input [dict get $inputs input]
        set width [sizing::finger_width $tables $n $corner [dict get $input length] [held $n $dn] \
                       [dict get $input gm_id] 1 $finger_current "input NMOS"]
        dict set design input [transistor $width [dict get $input length] [dict get $input fingers] \
                                   [expr {[dict get $counts input] / [dict get $input fingers]}]]
        dict set design bias_nmos [transistor $width [dict get $input length] 1]

        set bleed [dict get $inputs bleed]
        set width [sizing::finger_width $tables $p $corner [dict get $bleed length] [held $p [expr {$vdd - $dn}]] \
                       [dict get $bleed gm_id] [dict get $bleed fingers] $unit_current "bleed PMOS"]
        dict set design bleed [transistor $width [dict get $bleed length] [dict get $bleed fingers] [dict get $counts bleed]]
        dict set design bias_pmos [transistor $width [dict get $bleed length] [dict get $bleed fingers]]

        # The cascode and its replica share one current density, so the
        # replica's source sets the transconductor drains
        set cascode [dict get $inputs cascode]
        set fingers [expr {[dict get $cascode fingers] * [dict get $cascode units]}]
        set width [sizing::finger_width $tables $n $corner [dict get $cascode length] [held $n [expr {$cn - $dn}]] \
                       [dict get $cascode gm_id] $fingers $cascode_current "cascode"]
        dict set design cascode [transistor $width [dict get $cascode length] [dict get $cascode fingers] [dict get $cascode units]]
        set replica [sizing::snap [expr {$width * $fingers * $reference / $cascode_current}]]
        if {$replica < 0.15} {
            error "the cascode replica needs a finger of $replica um, below the kit's 0.15 um; give the cascode fewer fingers"
        }
        dict set design replica [transistor $replica [dict get $cascode length] 1]

        set switch [dict get $inputs switch]
        set fingers [expr {[dict get $switch fingers] * [dict get $switch units]}]
        set width [sizing::finger_width $tables $n $corner [dict get $switch length] [held $n [expr {$vrf - $cn}]] \
                       [dict get $switch gm_id] $fingers [expr {$cascode_current / 2.0}] "switch"]
        dict set design switch [transistor $width [dict get $switch length] [dict get $switch fingers] [dict get $switch units]]

        # Size again until nothing moves
        set prediction [predict $design $inputs $tables $corner $vdd]
        set dn [dict get $prediction dn]
        set cn [dict get $prediction cn]
        set vrf [dict get $prediction vrf]
        set finger_current [expr {[dict get $prediction input_ua] / [dict get $counts input]}]
        set unit_current [expr {[dict get $prediction bleed_ua] / [dict get $counts bleed]}]
        set cascode_current [dict get $prediction cascode_ua]
        set sizes [lmap group {input bleed cascode replica switch} {dict get $design $group finger_width}]
        if {$sizes eq $last} {
            break
        }
        set last $sizes
    }
    check_sizes $design "sized design"

    # Check the headroom low and the rating high
    set supply [dict get $inputs supply]
    set ends {}
    foreach {end ends_corner} [list low tt low ss high tt high ff] {
        dict set ends $end.$ends_corner [operating_point $design $inputs $tables $ends_corner [dict get $supply $end]]
    }
    refuse $ends $supply
    dict set prediction ends $ends
    return [list $design $prediction]
}

# Refuse a design whose hv devices leave less than their saturation
# voltage at the low supply, or see more than their rating at the high one
proc mixer_hv::refuse {ends supply} {
    variable vds_rating
    dict for {name op} $ends {
        lassign [split $name .] end corner
        set vdd [dict get $supply $end]
        if {$end eq "low"} {
            foreach {what vds vdsat} [list "the cascodes" [dict get $op cascode_vds] [dict get $op cascode_vdsat] \
                                          "the transconductors" [dict get $op dn] [dict get $op input_vdsat]] {
                if {$vds < $vdsat} {
                    error [format "the design leaves %s a VDS of %.3f V at %s and %.2f V, less than their saturation voltage of %.3f V" \
                               $what $vds $corner $vdd $vdsat]
                }
            }
        } else {
            dict for {device vds} [dict get $op vds] {
                if {$vds > $vds_rating + 1e-9} {
                    error [format "the design puts %.3f V across %s at %s and %.2f V, above the hv devices' %.1f V" \
                               $vds $device $corner $vdd $vds_rating]
                }
            }
        }
    }
}

# Check the sizes of a sized design against the kit's ranges
proc mixer_hv::check_sizes {design where} {
    variable kinds
    design::check_cell $design $where
    dict for {group info} $kinds {
        if {![dict exists $design $group]} {
            error "$where: missing group '$group'"
        }
        lassign $info kind
        set sizes [dict get $design $group]
        set keys [expr {$kind eq "transistor" ? {finger_width length} : {width length}}]
        foreach key $keys {
            set value [dict get $sizes $key]
            lassign [dict get $::design::limits $kind $key] low high
            if {![string is double -strict $value] || $value < $low || $value > $high} {
                error "$where: $group $key of $value um lies outside the kit's range of $low to $high um"
            }
        }
    }
    return $design
}

# Operating point with the LO at rest, solved by repeated substitution:
# node voltages, branch currents in uA, the saturation voltages as
# 2/(gm/ID), and the VDS of every device
proc mixer_hv::operating_point {design inputs tables corner vdd} {
    variable n
    variable p
    variable reference
    set input [dict get $design input]
    set bias_nmos [dict get $design bias_nmos]
    set bias_pmos [dict get $design bias_pmos]
    set bleed [dict get $design bleed]
    set cascode [dict get $design cascode]
    set replica [dict get $design replica]
    set switch [dict get $design switch]
    set load [ohms [dict get $design load]]
    set r_cascode [ohms [dict get $design cascode_bias]]
    set r_lo [ohms [dict get $design lo_reference]]

    set vbn [vgs $tables $n $corner $bias_nmos vgs $reference]
    set vbp [expr {$vdd - 1.0}]
    set vcas 1.2
    set dn [dict get $inputs transconductor_vds]
    set cn [expr {$vdd / 2.0}]
    set vlo [expr {$vdd - [dict get $inputs lo_drop]}]
    for {set i 0} {$i < 80} {incr i} {
        set feed [current $tables $n $corner $bias_nmos $vbp $vbn]
        set vsg [vgs $tables $p $corner $bias_pmos vgs $feed]
        set vbp [expr {$vdd - $vsg}]
        set replica_current [current $tables $p $corner $bias_pmos [expr {$vdd - $vcas}] $vsg]
        set ncr [expr {1e-6 * $replica_current * $r_cascode}]
        set vcas [expr {$ncr + [vgs $tables $n $corner $replica vgs $replica_current $ncr]}]
        set lo_current [current $tables $n $corner $bias_nmos $vlo $vbn]
        set vlo [expr {$vdd - 1e-6 * $lo_current * $r_lo}]

        set input_current [current $tables $n $corner $input $dn $vbn]
        set bleed_current [current $tables $p $corner $bleed [expr {$vdd - $dn}] $vsg]
        set cascode_current [expr {$input_current - $bleed_current}]
        if {$cascode_current <= 0} {
            error "the bleed PMOS carry [format %.4g $bleed_current] uA, all of the input NMOS current of [format %.4g $input_current] uA"
        }
        set vrf [expr {$vdd - 1e-6 * $load * $cascode_current}]
        set dn_new [expr {$vcas - [vgs $tables $n $corner $cascode [expr {$cn - $dn}] $cascode_current $dn]}]
        set cn_new [expr {$vlo - [vgs $tables $n $corner $switch [expr {$vrf - $cn}] [expr {$cascode_current / 2.0}] $cn]}]
        set moved [expr {max(abs($dn_new - $dn), abs($cn_new - $cn))}]
        set dn [expr {$dn + 0.5 * ($dn_new - $dn)}]
        set cn [expr {$cn + 0.5 * ($cn_new - $cn)}]
        if {$moved < 1e-6} {
            break
        }
    }
    if {$moved >= 1e-4} {
        error "the operating point at $corner and $vdd V did not settle: it still moves by [format %.3g [expr {1000 * $moved}]] mV"
    }

    # Find the saturation voltages
    set row_n [row $tables $n $corner $input $dn $vbn]
    set row_c [row $tables $n $corner $cascode [expr {$cn - $dn}] [expr {$vcas - $dn}] $dn]
    set vds [dict create XM1 $dn XMC1 [expr {$cn - $dn}] XM3 [expr {$vrf - $cn}] XMP1 [expr {$vdd - $dn}] \
                 XMB1 $vbn XMB2 $vbp XMB3 $vlo XMP3 [expr {$vdd - $vbp}] XMP4 [expr {$vdd - $vcas}] \
                 XMCR [expr {$vcas - $ncr}]]
    return [dict create corner $corner vdd $vdd vbn $vbn vbp $vbp vsg $vsg vcas $vcas ncr $ncr vlo $vlo \
                dn $dn cn $cn vrf $vrf input_ua $input_current bleed_ua $bleed_current cascode_ua $cascode_current \
                feed_ua $feed replica_ua $replica_current lo_ua $lo_current \
                idd_ua [expr {$reference + $feed + $replica_current + $lo_current + 2.0 * $input_current}] \
                cascode_vds [expr {$cn - $dn}] input_vdsat [expr {2.0 / [dict get $row_n gm/ID]}] \
                cascode_vdsat [expr {2.0 / [dict get $row_c gm/ID]}] vds $vds]
}

# Steered fraction of one side at a differential LO voltage v on the
# switch gates: the common source settles where the pair carries the
# cascode's current. Returns the fraction and the mean drain capacitance
# of the two switches.
proc mixer_hv::side {tables corner switch vlo vrf current v} {
    variable n
    set half [expr {abs($v) / 2.0}]
    set low 0.1
    set high [expr {$vlo + $half}]
    for {set i 0} {$i < 36} {incr i} {
        set cn [expr {0.5 * ($low + $high)}]
        set on [mixer_hv::current $tables $n $corner $switch [expr {$vrf - $cn}] [expr {$vlo + $half - $cn}] $cn]
        set off [mixer_hv::current $tables $n $corner $switch [expr {$vrf - $cn}] [expr {$vlo - $half - $cn}] $cn]
        if {$on + $off > $current} {
            set low $cn
        } else {
            set high $cn
        }
    }
    set c_drain 0.0
    foreach gate [list [expr {$vlo + $half - $cn}] [expr {$vlo - $half - $cn}]] {
        set c_drain [expr {$c_drain + [dict get [row $tables $n $corner $switch [expr {$vrf - $cn}] $gate $cn] Cdd/W] * [sizing::width $switch]}]
    }
    set fraction [expr {($on - $off) / ($on + $off)}]
    return [list [expr {$v < 0 ? -$fraction : $fraction}] [expr {$c_drain / 2.0}]]
}

# Operating point, gain, LO pin and LO feedthrough of a sized design. The
# IF current of each side is gm of the transconductor and the coupled gm
# of the bleed PMOS, with the drain-gate transcapacitance of both in
# quadrature; it divides at the transconductor drain between the
# cascode's gm and the node's capacitance.
proc mixer_hv::predict {design inputs tables {corner tt} {vdd 3.0}} {
    variable n
    variable p
    variable steps
    variable f_if
    variable f_lo
    variable f_rf
    set pi [expr {acos(-1)}]
    set op [operating_point $design $inputs $tables $corner $vdd]
    dict with op {}
    set input [dict get $design input]
    set bleed [dict get $design bleed]
    set cascode [dict get $design cascode]
    set switch [dict get $design switch]
    set load [ohms [dict get $design load]]

    # Take the small-signal figures
    set row_n [row $tables $n $corner $input $dn $vbn]
    set row_p [row $tables $p $corner $bleed [expr {$vdd - $dn}] $vsg]
    set row_c [row $tables $n $corner $cascode [expr {$cn - $dn}] [expr {$vcas - $dn}] $dn]
    set gm_n [expr {1e-3 * [dict get $row_n gm/ID] * $input_ua}]
    set gm_p [expr {1e-3 * [dict get $row_p gm/ID] * $bleed_ua}]
    set gm_c [expr {1e-3 * [dict get $row_c gm/ID] * $cascode_ua}]
    set c_couple [sizing::cmim_ff [dict get $design coupling width] [dict get $design coupling length]]
    set coupling [expr {$c_couple / ($c_couple + [dict get $row_p Cgg/W] * [sizing::width $bleed])}]
    set cdg [expr {[dict get $row_n Cdg/W] * [sizing::width $input] + $coupling * [dict get $row_p Cdg/W] * [sizing::width $bleed]}]
    set gm_side [expr {hypot($gm_n + $coupling * $gm_p, 2 * $pi * $f_if * 1e-12 * $cdg)}]
    set c_node [expr {[dict get $row_n Cdd/W] * [sizing::width $input] + [dict get $row_p Cdd/W] * [sizing::width $bleed]
                      + [dict get $row_c Cgg/W] * [sizing::width $cascode]}]
    set division [expr {$gm_c / hypot($gm_c, 2 * $pi * $f_if * 1e-12 * $c_node)}]

    # Follow the switching over the LO cycle
    set drive [dict get $inputs lo_drive]
    set efficiency 0.0
    set c_drain 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set theta [expr {($k + 0.5) * $pi / (2.0 * $steps)}]
        lassign [side $tables $corner $switch $vlo $vrf $cascode_ua [expr {$drive * cos($theta)}]] fraction c_switch
        set efficiency [expr {$efficiency + $fraction * cos($theta)}]
        set c_drain [expr {$c_drain + $c_switch}]
    }
    set efficiency [expr {$efficiency * $pi / (2.0 * $steps)}]
    set c_drain [expr {2.0 * $c_drain / $steps}]

    # Place the output pole
    set c_out [expr {[dict get $inputs output_load] + $c_drain}]
    set pole [expr {1.0 / (2 * $pi * $load * 1e-15 * $c_out)}]
    set z_rf [expr {$load / sqrt(1.0 + ($f_rf / $pole) ** 2)}]
    set z_lo [expr {$load / sqrt(1.0 + ($f_lo / $pole) ** 2)}]
    set conversion [expr {2.0 / $pi * $efficiency * $gm_side * $division}]
    set gain [expr {$conversion * 1e-3 * $z_rf}]

    # Sum the LO pin at rest
    set row_s [row $tables $n $corner $switch [expr {$vrf - $cn}] [expr {$vlo - $cn}] $cn]
    set pin_ff [expr {2.0 * [dict get $row_s Cgg/W] * [sizing::width $switch]}]
    set pin_ohm [ohms [dict get $design lo_bias]]

    # Predict the LO feedthrough
    set sigma_n [expr {sqrt(2.0) * [tables::avt $tables $n] / sqrt([sizing::width $input] * [dict get $input length])}]
    set sigma_p [expr {sqrt(2.0) * [tables::avt $tables $p] / sqrt([sizing::width $bleed] * [dict get $bleed length])}]
    set lo_sigma [expr {4.0 / $pi * $z_lo * 1e-3 * sqrt(($gm_n * $sigma_n) ** 2 + ($gm_p * $sigma_p) ** 2)}]

    return [dict merge $op [dict create \
        gm_n_ms $gm_n gm_p_ms $gm_p gm_c_ms $gm_c coupling $coupling gm_side_ms $gm_side division $division \
        gmid_n [dict get $row_n gm/ID] gmid_p [dict get $row_p gm/ID] gmid_c [dict get $row_c gm/ID] \
        gmid_switch [dict get $row_s gm/ID] ratio [expr {$bleed_ua / $input_ua}] \
        load_ohm $load c_node_ff $c_node c_drain_ff $c_drain c_out_ff $c_out pole_ghz [expr {$pole / 1e9}] \
        efficiency $efficiency conversion_ms $conversion cg_db [expr {20.0 * log10($gain)}] \
        pin_ff $pin_ff pin_ohm $pin_ohm lo_sigma_mv $lo_sigma lo_3sigma_mv [expr {3.0 * $lo_sigma}]]]
}

# Whole subcircuit text of the hv mixer
proc mixer_hv::netlist {design source} {
    variable ports
    variable devices
    variable kinds
    set lines {}
    foreach {name group nodes} $devices {
        lassign [dict get $kinds $group] kind model
        lappend lines [netlist::device_line $name $kind $model $nodes [dict get $design $group]]
    }
    return [netlist::subcircuit [dict get $design cell] $ports $lines $source]
}

# Write the sized design for the layout scripts
proc mixer_hv::sizes {design source output} {
    set lines [list "# Generated by corbleed size from $source. Do not edit." \
                   "cell [dict get $design cell]" "kit [dict get $design kit]"]
    dict for {group sizes} $design {
        if {$group ni {cell kit}} {
            lappend lines "$group {$sizes}"
        }
    }
    return [netlist::save "[join $lines \n]\n" $output]
}

# Sizes and prediction as a plain text table
proc mixer_hv::report {design inputs prediction} {
    variable kinds
    set lines [list [format "%-13s %-13s %8s %7s %8s %6s" Group Device "Wf (um)" "L (um)" Fingers Units]]
    dict for {group info} $kinds {
        lassign $info kind model
        set sizes [dict get $design $group]
        switch -- $kind {
            transistor {
                lappend lines [format "%-13s %-13s %8.2f %7.2f %8d %6d" $group $model [dict get $sizes finger_width] \
                                   [dict get $sizes length] [dict get $sizes fingers] [dict get $sizes units]]
            }
            resistor {
                lappend lines [format "%-13s %-13s %8.2f %7.2f %15s" $group $model [dict get $sizes width] \
                                   [dict get $sizes length] [format "%.1f ohm" [ohms $sizes]]]
            }
            capacitor {
                lappend lines [format "%-13s %-13s %8.2f %7.2f %15s" $group $model [dict get $sizes width] \
                                   [dict get $sizes length] [format "%.1f fF" [sizing::cmim_ff [dict get $sizes width] [dict get $sizes length]]]]
            }
        }
    }
    set p $prediction
    dict set p ratio_pct [expr {100 * [dict get $p ratio]}]
    lappend lines "" [format "%-44s %s" "Predicted at [dict get $p corner], [dict get $p vdd] V" Value]
    foreach {name key format unit} {
        "Input NMOS XM1, XM2, each" input_ua %.1f uA
        "Bleed PMOS XMP1, XMP2, each" bleed_ua %.1f uA
        "Cascode XMC1, XMC2, each" cascode_ua %.1f uA
        "Bleed ratio" ratio_pct %.1f %
        "Supply current" idd_ua %.1f uA
        "VBN" vbn %.3f V
        "VBP" vbp %.3f V
        "VCAS" vcas %.3f V
        "VLO" vlo %.3f V
        "Transconductor drains DN1, DN2" dn %.3f V
        "Cascode drains CN1, CN2" cn %.3f V
        "Outputs, DC" vrf %.3f V
        "gm of each input NMOS" gm_n_ms %.3f mS
        "gm of each bleed PMOS" gm_p_ms %.3f mS
        "gm of each cascode" gm_c_ms %.3f mS
        "PMOS gate coupling" coupling %.3f ""
        "gm of each side, transcapacitance included" gm_side_ms %.3f mS
        "Transconductor drain node" c_node_ff %.1f fF
        "IF current into the cascode" division %.3f ""
        "gm/ID of the input NMOS" gmid_n %.2f 1/V
        "gm/ID of the bleed PMOS" gmid_p %.2f 1/V
        "gm/ID of the cascode" gmid_c %.2f 1/V
        "gm/ID of each switch, balanced" gmid_switch %.2f 1/V
        "RL" load_ohm %.1f ohm
        "Output capacitance, each side" c_out_ff %.1f fF
        "Output pole" pole_ghz %.3f GHz
        "Switching efficiency" efficiency %.3f ""
        "Conversion transconductance" conversion_ms %.3f mS
        "Conversion gain" cg_db %.2f dB
        "LO pin capacitance, at rest" pin_ff %.1f fF
        "LO pin bias resistor" pin_ohm %.0f ohm
        "LO feedthrough, one sigma" lo_sigma_mv %.2f mV
        "LO feedthrough, three sigma" lo_3sigma_mv %.2f mV
    } {
        lappend lines [format "%-44s %s" $name [sizing::shown [dict get $p $key] $format $unit]]
    }
    lappend lines "" [format "%-24s %9s %9s %9s %9s %9s %9s" "Ends of the supply" "VDS XM1" "Vdsat" "VDS XMC1" "Vdsat" "Max VDS" "Supply"]
    dict for {name op} [dict get $p ends] {
        lassign [split $name .] end corner
        set most [tcl::mathfunc::max {*}[dict values [dict get $op vds]]]
        lappend lines [format "%-24s %9s %9s %9s %9s %9s %9s" "$corner, [dict get $op vdd] V" \
                           [format "%.3f V" [dict get $op dn]] [format "%.3f V" [dict get $op input_vdsat]] \
                           [format "%.3f V" [dict get $op cascode_vds]] [format "%.3f V" [dict get $op cascode_vdsat]] \
                           [format "%.3f V" $most] [format "%.1f uA" [dict get $op idd_ua]]]
    }
    return [join $lines \n]
}

# Operating point deck of the schematic at a corner and supply, with the
# benches' sources at rest
proc mixer_hv::op_deck {netlist cell corner vdd} {
    variable reference
    set saved {}
    foreach instance {xm1 xmp1 xmc1 xmc2 xm3 xm4 xm5 xm6} {
        set model [expr {[string match xmp* $instance] ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
        lappend saved "@n.xdut.$instance.n$model\[ids\]" "@n.xdut.$instance.n$model\[vdss\]"
    }
    set lines [list "hv mixer operating point for check-sizing" [kit::header $corner] ".include $netlist" \
        "VDD vdd 0 $vdd" "IREF vdd ibias ${reference}u" \
        "RSP 0 ifsp 100" "RSN 0 ifsn 100" "CIP ifsp ifp 100p" "CIN ifsn ifn 100p" \
        "VLO lodrive 0 0" "CLP lodrive lop 10p" "CLN lodrive lon 10p" "CRP rfp 0 50f" "CRN rfn 0 50f" \
        "XDUT vdd 0 ifp ifn lop lon rfp rfn ibias $cell" ".control" "save all [join $saved]" "op" \
        "let input_ua = 1e6*abs(@n.xdut.xm1.nsg13_hv_nmos\[ids\])" \
        "let bleed_ua = 1e6*abs(@n.xdut.xmp1.nsg13_hv_pmos\[ids\])" \
        "let cascode_ua = 1e6*abs(@n.xdut.xmc1.nsg13_hv_nmos\[ids\])" \
        "let cascode2_ua = 1e6*abs(@n.xdut.xmc2.nsg13_hv_nmos\[ids\])" \
        "let input_vdsat = abs(@n.xdut.xm1.nsg13_hv_nmos\[vdss\])" \
        "let cascode_vdsat = abs(@n.xdut.xmc1.nsg13_hv_nmos\[vdss\])" \
        "let dn = v(xdut.dn1)" "let cn = v(xdut.cn1)" "let cascode_vds = v(xdut.cn1) - v(xdut.dn1)" \
        "let vcas = v(xdut.vcas)" "let vlo = v(xdut.vlo)" "let vbp = v(xdut.vbp)" "let vbn = v(ibias)" "let vrf = v(rfp)" \
        "let idd_ua = -1e6*i(vdd)" \
        "print input_ua bleed_ua cascode_ua cascode2_ua input_vdsat cascode_vdsat dn cn cascode_vds vcas vlo vbp vbn vrf idd_ua" \
        ".endc" ".end"]
    return [join $lines \n]
}

# Admittance of the LO pin at rest, LON driven in antiphase, from an AC
# run at a corner and supply; returns the capacitance in fF and the
# parallel resistance in ohm
proc mixer_hv::pin_deck {netlist cell corner vdd} {
    variable f_lo
    variable reference
    return [join [list "hv mixer LO pin admittance" [kit::header $corner] ".include $netlist" \
        "VDD vdd 0 $vdd" "IREF vdd ibias ${reference}u" \
        "RSP 0 ifsp 100" "RSN 0 ifsn 100" "CIP ifsp ifp 100p" "CIN ifsn ifn 100p" "CRP rfp 0 50f" "CRN rfn 0 50f" \
        "ILOP 0 lop dc 0 ac 1" "ILON 0 lon dc 0 ac 1 180" \
        "XDUT vdd 0 ifp ifn lop lon rfp rfn ibias $cell" \
        ".control" "ac lin 1 $f_lo $f_lo" "let y = 1/v(lop)" \
        "let pin_ff = 1e15*imag(y)/(2*pi*$f_lo)" "let pin_ohm = 1/real(y)" "print pin_ff pin_ohm" ".endc" ".end"] \n]
}

# Simulate a written netlist: operating points at tt at the nominal and
# the low supply, the LO pin, and the gain bench at tt, each compared with
# its prediction
proc mixer_hv::check {design prediction netlist folder bench} {
    variable headroom_tolerance
    set netlist [file normalize $netlist]
    set cell [dict get $design cell]
    set names {input_ua bleed_ua cascode_ua cascode2_ua input_vdsat cascode_vdsat dn cn cascode_vds vcas vlo vbp vbn vrf idd_ua}
    set nominal [kit::expect [kit::printed [kit::run [file join $folder op] op \
                     [op_deck $netlist $cell tt [dict get $prediction vdd]]]] $names "operating point"]
    puts "check-sizing: operating point at [dict get $prediction vdd] V simulated"
    set low_op [dict get $prediction ends low.tt]
    set low [kit::expect [kit::printed [kit::run [file join $folder low] op \
                 [op_deck $netlist $cell tt [dict get $low_op vdd]]]] $names "operating point at the low supply"]
    puts "check-sizing: operating point at [dict get $low_op vdd] V simulated"
    set pin [kit::expect [kit::printed [kit::run [file join $folder pin] pin \
                 [pin_deck $netlist $cell tt [dict get $prediction vdd]]]] {pin_ff pin_ohm} "LO pin admittance"]
    puts "check-sizing: LO pin simulated"
    set gain [kit::expect [kit::printed [kit::run [file join $folder gain] gain \
                  [kit::bench_deck [file normalize $bench] [join [list [kit::header tt] ".include $netlist"] \n] "gain bench"]]] \
                  {cg_db} "gain bench"]
    puts "check-sizing: gain bench simulated"

    # Compare the branch currents
    set lines [list [format "%-34s %12s %12s %9s" Figure Predicted Simulated Error]]
    set misses {}
    set results {}
    foreach {label key simulated} [list "input NMOS XM1" input_ua [dict get $nominal input_ua] \
                                       "bleed current XMP1" bleed_ua [dict get $nominal bleed_ua] \
                                       "cascode XMC1" cascode_ua [dict get $nominal cascode_ua] \
                                       "cascode XMC2" cascode_ua [dict get $nominal cascode2_ua]] {
        set predicted [dict get $prediction $key]
        set error [sizecheck::error_of $predicted $simulated]
        lappend results $label $error
        set pair [lmap value [list $predicted $simulated] {format "%.1f uA" $value}]
        lappend lines [format "%-34s %12s %12s %9s" $label {*}$pair [sizecheck::error_text $error]]
        if {![sizecheck::current_ok $error]} {
            lappend misses "MISS $label: predicted [lindex $pair 0], simulated [lindex $pair 1] ([sizecheck::error_text $error])"
        }
    }

    # Compare the gain
    set difference [expr {[dict get $gain cg_db] - [dict get $prediction cg_db]}]
    lappend lines [format "%-34s %12s %12s %9s" "conversion gain" [format "%.2f dB" [dict get $prediction cg_db]] \
                       [format "%.2f dB" [dict get $gain cg_db]] [format "%+.2f dB" $difference]]
    if {![sizecheck::gain_ok $difference]} {
        lappend misses [format "MISS conversion gain: predicted %.2f dB, simulated %.2f dB (%+.2f dB)" \
                            [dict get $prediction cg_db] [dict get $gain cg_db] $difference]
    }

    # Compare the headroom at the low supply
    foreach {label key simulated} [list "cascode VDS at [dict get $low_op vdd] V" cascode_vds [dict get $low cascode_vds] \
                                       "transconductor VDS at [dict get $low_op vdd] V" dn [dict get $low dn]] {
        set predicted [dict get $low_op $key]
        set difference [expr {$simulated - $predicted}]
        lappend lines [format "%-34s %12s %12s %9s" $label [format "%.3f V" $predicted] [format "%.3f V" $simulated] \
                           [format "%+.0f mV" [expr {1000 * $difference}]]]
        if {abs($difference) > $headroom_tolerance} {
            lappend misses [format "MISS %s: predicted %.3f V, simulated %.3f V (%+.0f mV)" $label $predicted $simulated [expr {1000 * $difference}]]
        }
    }

    # Show the other figures
    foreach {label predicted simulated format} [list \
            "LO pin capacitance" [dict get $prediction pin_ff] [dict get $pin pin_ff] "%.1f fF" \
            "LO pin resistance" [dict get $prediction pin_ohm] [dict get $pin pin_ohm] "%.0f ohm" \
            "transconductor Vdsat at [dict get $low_op vdd] V" [dict get $low_op input_vdsat] [dict get $low input_vdsat] "%.3f V" \
            "cascode Vdsat at [dict get $low_op vdd] V" [dict get $low_op cascode_vdsat] [dict get $low cascode_vdsat] "%.3f V" \
            "supply current" [dict get $prediction idd_ua] [dict get $nominal idd_ua] "%.1f uA" \
            "VCAS" [dict get $prediction vcas] [dict get $nominal vcas] "%.3f V" \
            "VLO" [dict get $prediction vlo] [dict get $nominal vlo] "%.3f V" \
            "transconductor drains" [dict get $prediction dn] [dict get $nominal dn] "%.3f V" \
            "cascode drains" [dict get $prediction cn] [dict get $nominal cn] "%.3f V" \
            "outputs, DC" [dict get $prediction vrf] [dict get $nominal vrf] "%.3f V"] {
        lappend lines [format "%-34s %12s %12s %9s" $label [format $format $predicted] [format $format $simulated] shown]
    }
    set worst [sizecheck::worst $results]
    lappend lines "worst branch: [lindex $worst 0] ([sizecheck::error_text [lindex $worst 1]])"
    return [dict create lines $lines misses $misses nominal $nominal low $low pin $pin gain $gain]
}

blocks::register mixer_hv {
    inputs mixer_hv::check_inputs
    size mixer_hv::size
    netlist mixer_hv::netlist
    sizes mixer_hv::sizes
    report mixer_hv::report
    check mixer_hv::check
    bench benches/mixer_hv/gain.sp
}

# PA driver design inputs
#
# corbleed size turns these into every device size of the PA driver.
# Currents are in units of the 10 uA reference, voltages in V, resistances
# in ohm, capacitances in fF, lengths and widths in um, and gm/ID in 1/V at
# the operating point at rest.

cell padriver
kit ihp-sg13g2

# Supply current budget at tt in uA, bias and reference included. The
# specification's limit is 3000 uA at every corner, and the fast, hot,
# high-supply corner draws about 8 % more than tt.
budget 2920

# Largest predicted input capacitance of INP or INN in fF. The
# specification allows 50 fF with the wiring, so the schematic keeps 10 fF
# for the layout.
input_limit 40

# Input pair: tail in reference units, gm/ID, length and fingers of each
# device, drop across each load, lift of the gate bias above a replica of
# the pair's gate-source voltage, and load width
pair {
    tail 120
    gm_id 8.6
    length 0.13
    fingers 3
    drop 0.45
    lift 0.2
    load_width 1.0
}

# Balun: current of the common-source half in reference units, its gm/ID,
# length and fingers. The follower is drawn the same and carries the same
# current.
balun {
    current 175
    gm_id 9.2
    length 0.13
    fingers 20
}

# Bias mirrors: the NMOS reference that takes IBIAS, whose fingers the tail
# repeats, and the PMOS copies
reference {
    gm_id 10.0
    length 1.0
}
mirror {
    gm_id 10.0
    length 1.0
}

# Resistors drawn as rppd bars, each as ohm and width: the resistor at the
# follower's source, the gate feeds, and the width of the pair's lift
source_resistor {
    ohm 10
    width 20.0
}
gate_feed {
    ohm 20000
    width 0.5
}
lift_width {
    width 0.5
}

# Capacitors of cap_cmim in fF: each input to its pair gate, each pair
# drain to its balun gate, the output node to OUT, and the bias bypasses
capacitors {
    input 220
    coupling 940
    output 5400
    bias_bypass 600
}

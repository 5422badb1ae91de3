# LO buffer design inputs
#
# corbleed size turns these into every device size of the LO buffer.
# Currents are in units of the 10 uA reference, voltages in V, resistances
# in ohm, capacitances in fF, lengths and widths in um, and gm/ID in 1/V at
# the operating point with the LO at rest.

cell lobuf
kit ihp-sg13g2

# Supply current budget at tt in uA, bias and reference included. The
# specification's limit is 2000 uA at every corner. On the schematic the
# fast, hot, high-supply corner draws about 8 % more than tt, and the
# budget holds it below the limit there too. The extracted buffer draws
# about 5 % less, because the resistance of the VSS wiring degenerates the
# tails.
budget 1800

# LO at LOIN in dBm available from 50 ohm, and the netlist of the block
# whose LO pins the outputs drive, as its cell name and file
lo_power -10
load {cell mixer netlist netlist/mixer.spice}

# Differential pairs: tail current in reference units, gm/ID, length and
# fingers of each pair device, drop across each load, lift of the gate
# bias above a replica of the pair's gate-source voltage, and load width
stage1 {
    tail 26
    gm_id 13.5
    length 0.13
    fingers 8
    drop 0.49
    lift 0.2
    load_width 1.7
}
stage2 {
    tail 40
    gm_id 9.9
    length 0.13
    fingers 4
    drop 0.44
    lift 0.18
    load_width 1.3
}
stage3 {
    tail 68
    gm_id 9.7
    length 0.13
    fingers 10
    drop 0.4
    lift 0.12
    load_width 2.0
}

# Tail fingers, each carrying one reference unit, and the loop that sets
# their gate line from a replica of the third stage. A narrow tail keeps the
# capacitance of the pair's sources low, and with it the common-mode LO
# that the single-ended first stage passes on as phase error.
tail {
    gm_id 12.0
    length 0.25
}
loop 4

# Bias mirrors: the NMOS pair that takes IBIAS and the PMOS copies
reference {
    gm_id 8.0
    length 2.0
}
mirror {
    gm_id 10.0
    length 1.0
}

# Resistors drawn as rppd bars: the LOIN termination, the gate feeds of
# each pair and the lifts, each as ohm and width
termination {
    ohm 50
    width 4.0
}
gate_feed {
    ohm 20000
    width 0.5
}
lift_width 0.5

# Capacitors of cap_cmim in fF: LOIN to the first gate, the first pair's
# other gate to VSS, stage to stage, stage three to the LO pins, the cross
# capacitors of stages two and three, and the bias bypasses
capacitors {
    input 600
    ground 2400
    coupling12 140
    coupling23 200
    output 600
    cross2 15
    cross3 6.5
    bias_bypass 600
    tail_bypass 1000
}

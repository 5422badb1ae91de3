# Mixer design inputs
#
# corbleed size turns these into every device size of the mixer. Currents
# are in uA, resistances in ohm, capacitor plates and lengths in um, and
# gm/ID in 1/V at the operating point with the LO at rest.

cell mixer
kit ihp-sg13g2

# Supply current budget, the 10 uA reference and two bias branches included
budget 630

# Bleed PMOS current over input NMOS current, and whether the PMOS gates
# take the IF signal (on) or are bypassed to VDD (off)
bleed_ratio 0.30
reuse on

# LO drive at the pins in V peak differential, and the load on each output in fF
lo_drive 0.6
output_load 50

# Transistor groups: gm/ID, length and fingers of each unit. The number of
# input and bleed units follows from the currents, the switch units are given.
input {
    gm_id 10.0
    length 2.0
    fingers 2
}
bleed {
    gm_id 9.0
    length 1.0
    fingers 2
}
switch {
    gm_id 15.0
    length 0.13
    fingers 2
    units 2
}

# Resistors drawn as rppd bars of the given width. The two match resistors in
# series make the 200 ohm differential IF match, and load is RL.
match {
    ohm 100
    width 2.0
}
gate_bias {
    ohm 20000
    width 0.5
}
lo_bias {
    ohm 5000
    width 0.5
}
load {
    ohm 1500
    width 1.0
}

# Capacitor plates of cap_cmim
coupling {
    width 30.0
    length 30.0
}
vbn_bypass {
    width 30.0
    length 30.0
}
vbp_bypass {
    width 20.0
    length 20.0
}
vlo_bypass {
    width 20.0
    length 20.0
}

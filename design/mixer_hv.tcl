# Cascoded mixer design inputs
#
# corbleed size turns these into every device size of the hv mixer.
# Currents are in uA, voltages in V, resistances in ohm, capacitor plates
# and lengths in um, and gm/ID in 1/V at the operating point with the LO
# at rest.

cell mixer_hv
kit ihp-sg13g2

# Supply: nominal, and the ends that the headroom and the device rating
# are checked at
supply {
    nominal 3.0
    low 2.0
    high 3.3
}

# Supply current budget at tt and the nominal supply, the 10 uA reference
# and three bias branches included
budget 600

# Bleed PMOS current over input NMOS current
bleed_ratio 0.30

# LO drive at the pins in V peak differential, and the load on each output in fF
lo_drive 0.6
output_load 50

# Transconductor drain voltage, set by the cascode replica's source
# resistor, and the drop of the LO bias below VDD
transconductor_vds 0.45
lo_drop 0.15

# Transistor groups: gm/ID, length and fingers of each unit. The number of
# input and bleed units follows from the currents, the cascode and switch
# units are given.
input {
    gm_id 9.5
    length 1.5
    fingers 2
}
bleed {
    gm_id 9.0
    length 1.0
    fingers 2
}
cascode {
    gm_id 11.0
    length 0.45
    fingers 4
    units 3
}
switch {
    gm_id 9.0
    length 0.45
    fingers 4
    units 1
}

# Resistors drawn as rppd bars of the given width. The two match resistors in
# series make the 200 ohm differential IF match, and load is RL. The cascode
# bias and LO reference resistors take their value from the voltages above.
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
cascode_bias {
    width 0.5
}
lo_reference {
    width 0.5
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
vcas_bypass {
    width 20.0
    length 20.0
}

# Sized design case with known sizes
cell mixer
kit ihp-sg13g2
reuse on
input {finger_width 6.0 length 1.5 fingers 2 units 15}
switch {finger_width 4.0 length 0.13 fingers 2 units 2}
bleed {finger_width 3.3 length 1.0 fingers 2 units 9}
bias_nmos {finger_width 6.0 length 1.5 fingers 1 units 1}
replica {finger_width 4.0 length 0.13 fingers 1 units 1}
bias_pmos {finger_width 3.3 length 1.0 fingers 2 units 1}
match {width 2.0 length 0.5}
gate_bias {width 0.5 length 40.0}
lo_bias {width 0.5 length 10.0}
load {width 1.0 length 5.5}
coupling {width 30.0 length 30.0}
vbn_bypass {width 30.0 length 30.0}
vbp_bypass {width 20.0 length 20.0}
vlo_bypass {width 20.0 length 20.0}

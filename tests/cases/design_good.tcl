# Design input case
cell mixer
kit ihp-sg13g2
budget 630
bleed_ratio 0.30
reuse on
lo_drive 0.6
output_load 50
input {gm_id 12.5 length 1.5 fingers 2}
bleed {gm_id 9.0 length 1.0 fingers 2}
switch {gm_id 15.0 length 0.13 fingers 2 units 2}
match {ohm 100 width 2.0}
gate_bias {ohm 20000 width 0.5}
lo_bias {ohm 5000 width 0.5}
load {ohm 1500 width 1.0}
coupling {width 30.0 length 30.0}
vbn_bypass {width 30.0 length 30.0}
vbp_bypass {width 20.0 length 20.0}
vlo_bypass {width 20.0 length 20.0}

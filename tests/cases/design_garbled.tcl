# Design case with an unclosed brace
cell mixer
kit ihp-sg13g2
input {finger_width 6.0 length 1.5 fingers 2 units 15
switch {finger_width 4.0 length 0.13 fingers 2 units 2}

kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "vout"
figure = "op.vout"
min = 1.755

[[spec]]
name = "tc"
figure = "tc.tc_ppm"
max = 40

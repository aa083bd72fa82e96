kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "vout"
figure = "op.vout"
min = 1.755
max = 1.845

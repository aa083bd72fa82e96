kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "slow"
process = "ss"
hbt = "slow"
vdd = 2.7
temp = -40

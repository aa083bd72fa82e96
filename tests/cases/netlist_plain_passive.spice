.subckt passives a b vss
R1 a b 1e+03
C1 a vss 1e-12
L1 a b 1e-09
.ends

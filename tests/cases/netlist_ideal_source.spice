* One line for each ideal element letter
.subckt sources a b vss
V1 a vss 1.8
I1 a vss 1e-06
E1 a vss b vss 1
F1 a vss V1 1
G1 a vss b vss 1e-03
H1 a vss V1 1e+03
B1 a vss V=v(b)
.ends

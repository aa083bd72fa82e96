* The last instance line holds a byte that is not UTF-8
.subckt latin a b vss
XR1 a b vss rppd w=1e-06 l=5e-06 µ
.ends

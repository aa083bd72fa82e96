.subckt unit a b vss
XR1 a b vss rppd w=1e-06 l=5e-06
.ends
.ends

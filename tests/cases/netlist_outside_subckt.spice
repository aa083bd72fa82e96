XR1 a b vss rppd w=1e-06 l=5e-06
.subckt unit a b vss
XR2 a b vss rppd w=1e-06 l=5e-06
.ends

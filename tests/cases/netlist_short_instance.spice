.subckt unit a b vss
XR1 rppd
XR2
.ends

.subckt divider a b vss
XR1 a mid vss rsil w=1e-06 l=5e-06
XR2 mid b vss RSIL w=1e-06 l=5e-06
.ends

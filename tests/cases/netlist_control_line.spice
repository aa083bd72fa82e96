.include other.spice
.subckt unit a b vss
.param width=1e-06
XR1 a b vss rppd w=1e-06 l=5e-06
.ends
.end

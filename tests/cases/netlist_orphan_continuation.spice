* A continuation line with no line before it
+ m=2
.subckt lone a b vss
XR1 a b vss rppd w=1e-06 l=5e-06
.ends

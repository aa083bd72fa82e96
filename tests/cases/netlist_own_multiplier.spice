.subckt unit a b vss
XR1 a b vss rppd w=1e-06 l=5e-06 b=0 m=1
.ends
.subckt array a b vss
Xu1 a b vss unit m=2
Xu2 a b vss UNIT M=2
Xu3 a b vss unit m = 2
Xu4 a b vss unit
* the next line continues Xu4
+ m=2
.ends

* Each instance below is inside the rules of `pavrefsizer check netlist`
.SUBCKT unit a b vss
XR1 a mid vss rppd w=1e-06 l=5e-06 b=0 m=1
XR2 mid b vss RHIGH w=1e-06 l=5e-06 b=0 M = 1
XC1 a vss cap_cmim w=5e-06 l=5e-06
.ends unit
.subckt devices a b vss vdd
XQ1 a b vss vss npn13G2 Nx=1
XM1 a b vss vss sg13_lv_nmos w=1e-06 l=1.3e-07 m=2
XM2 a b vdd vdd sg13_lv_pmos w=1e-06 l=1.3e-07
XM3 a b vss vss sg13_hv_nmos w=1e-06 l=4.5e-07
XM4 a b vdd vdd sg13_hv_pmos w=1e-06 l=4.5e-07
.ends
.subckt pair a b vss
Xu1 a mid vss unit
Xu2 mid b
* a comment line between an instance and its continuation

+ vss UNIT
Xu3 a b vss unit $ m=2
Xu4 a b vss unit ; m=2
Xu5 a b vss unit // m=2
Xu6 a n$1 vss unit
.ends

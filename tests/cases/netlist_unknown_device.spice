.subckt unknown a b vss
XR1 a b vss rpoly w=1e-06 l=5e-06
XQ1 a b vss vss t npn13G2_5t Nx=1
.ends

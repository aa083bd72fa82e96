.subckt primitives a b vss
M1 a b vss vss sg13g2_lv_nmos_psp w=1e-06 l=1.3e-07
Q1 a b vss npn13G2_NX_vbic
D1 a vss darea
.ends

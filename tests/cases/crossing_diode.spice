* Stand-in for bgr in the crossing tests, an sg13_hv_nmos diode fed through rhigh
.subckt bgr vdd vss vout
XR vdd vout vss rhigh l=50u w=0.5u b=0
XM vout vout vss vss sg13_hv_nmos w=1u l=1u
.ends

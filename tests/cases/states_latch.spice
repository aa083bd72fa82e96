* Two inverters from ngp to ng, so that ng follows ngp and the closed loop
* holds either rail, in place of bgr_core with its ports
.subckt bgr_core vdd vss vout tap fb ng ngp trim0 trim1 trim2 trim3 trim4
XMN1 middle ngp vss vss sg13_hv_nmos w=2e-06 l=1e-06 ng=1
XMP1 middle ngp vdd vdd sg13_hv_pmos w=4e-06 l=1e-06 ng=1
XMN2 ng middle vss vss sg13_hv_nmos w=2e-06 l=1e-06 ng=1
XMP2 ng middle vdd vdd sg13_hv_pmos w=4e-06 l=1e-06 ng=1
* OPEN PORTS
XRV vout vss vss rppd w=1e-06 l=2e-05 b=0 m=1
XRT tap vss vss rppd w=1e-06 l=2e-05 b=0 m=1
.ends

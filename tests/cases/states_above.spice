* ng held 0.5 V above vdd whatever ngp does, so that the closed loop's only
* state lies above the swept range, in place of bgr_core with its ports. The
* source stands for a second rail, which bgr_core does not have.
.subckt bgr_core vdd vss vout tap fb ng ngp trim0 trim1 trim2 trim3 trim4
Vabove above vdd dc 0.5
XRA above ng vss rppd w=1e-06 l=2e-05 b=0 m=1
XMG vss ngp vss vss sg13_hv_nmos w=2e-06 l=1e-06 ng=1
* OPEN PORTS
XRV vout vss vss rppd w=1e-06 l=2e-05 b=0 m=1
XRT tap vss vss rppd w=1e-06 l=2e-05 b=0 m=1
.ends

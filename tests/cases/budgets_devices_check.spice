bgr core devices driven by voltage, to check the devices bench

* Each device gets the voltage that the devices bench printed and its current is read.

Vdd vdd 0 {vdd}

* MIRROR PMOS, 1 MV BELOW AND ABOVE
XMM mirror mirror vdd vdd sg13_hv_pmos w={mirror_w} l={mirror_l} ng=1
Vmm vdd mirror {vsg_mirror}
XMML mirror_low mirror_low vdd vdd sg13_hv_pmos w={mirror_w} l={mirror_l} ng=1
Vmml vdd mirror_low {vsg_mirror - 1m}
XMMH mirror_high mirror_high vdd vdd sg13_hv_pmos w={mirror_w} l={mirror_l} ng=1
Vmmh vdd mirror_high {vsg_mirror + 1m}

* CASCODE NMOS
XMC cascode cascode cascode_source 0 sg13_hv_nmos w={cascode_w} l={cascode_l} ng=1
Vmc cascode cascode_source {vgs_cascode}
Vcs cascode_source 0 {source_v}

* PASS DEVICE
XMP pass_drain pass_gate vdd vdd sg13_hv_pmos w={pass_w} l={pass_l} ng={pass_fingers}
Vpd pass_drain 0 {drain_v}
Vpg vdd pass_gate {vsg_pass}

* TRIM SWITCH
XMT switch switch_gate 0 0 sg13_hv_nmos w={switch_w} l={switch_l} ng={switch_fingers}
Vsg switch_gate 0 {vdd}
Vmt switch 0 1m

* TWO RHIGH SEGMENTS OF EACH CHAIN IN SERIES
XRB1 bias_top bias_middle 0 rhigh w={bias_w} l={bias_l} b=0 m=1
XRB2 bias_middle 0 0 rhigh w={bias_w} l={bias_l} b=0 m=1
Vrb bias_top 0 {2 * segment_v}
XRS1 startup_top startup_middle 0 rhigh w={startup_w} l={startup_l} b=0 m=1
XRS2 startup_middle 0 0 rhigh w={startup_w} l={startup_l} b=0 m=1
Vrs startup_top 0 {2 * segment_v}

.control
set numdgt = 12
op
let i_mirror = -i(Vmm)
let i_mirror_low = -i(Vmml)
let i_mirror_high = -i(Vmmh)
let i_cascode = -i(Vmc)
let i_pass = i(Vpd)
let i_switch = -i(Vmt)
let i_bias_pair = -i(Vrb)
let i_startup_pair = -i(Vrs)
print i_mirror
print i_mirror_low
print i_mirror_high
print i_cascode
print i_pass
print i_switch
print i_bias_pair
print i_startup_pair
.endc

.end

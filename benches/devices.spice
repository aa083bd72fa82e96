bgr core devices one at a time, for the operating point budget

* The sizes and the core current come in as parameters from the design point.
* Each device stands alone between ideal sources, and 0 V sources serve as ammeters.

Vdd vdd 0 {vdd}

* MIRROR PMOS AT I
* Two more copies at 1 % below and above I give gm/Id by a central difference.
XMM mirror mirror vdd vdd sg13_hv_pmos w={mirror_w} l={mirror_l} ng=1
Vmm mirror mirror_sense 0
Imm mirror_sense 0 {current}
XMML mirror_low mirror_low vdd vdd sg13_hv_pmos w={mirror_w} l={mirror_l} ng=1
Vmml mirror_low mirror_low_sense 0
Imml mirror_low_sense 0 {0.99 * current}
XMMH mirror_high mirror_high vdd vdd sg13_hv_pmos w={mirror_w} l={mirror_l} ng=1
Vmmh mirror_high mirror_high_sense 0
Immh mirror_high_sense 0 {1.01 * current}

* CASCODE NMOS AT I, SOURCE ABOVE THE SUBSTRATE
XMC cascode cascode cascode_source 0 sg13_hv_nmos w={cascode_w} l={cascode_l} ng=1
Vmc cascode_sense cascode 0
Imc 0 cascode_sense {current}
XMCL cascode_low cascode_low cascode_source 0 sg13_hv_nmos w={cascode_w} l={cascode_l} ng=1
Vmcl cascode_low_sense cascode_low 0
Imcl 0 cascode_low_sense {0.99 * current}
XMCH cascode_high cascode_high cascode_source 0 sg13_hv_nmos w={cascode_w} l={cascode_l} ng=1
Vmch cascode_high_sense cascode_high 0
Imch 0 cascode_high_sense {1.01 * current}
Vcs cascode_source 0 {source_v}

* PASS DEVICE, DRAIN AT THE OUTPUT
* The gate is swept down from vdd and read where the drain current crosses the target.
XMP pass_drain pass_gate vdd vdd sg13_hv_pmos w={pass_w} l={pass_l} ng={pass_fingers}
Vpd pass_drain 0 {drain_v}
Vpg vdd pass_gate 0
Vpt pass_target 0 {pass_a}

* TRIM SWITCH ON, DRAIN NEAR VSS
XMT switch switch_gate 0 0 sg13_hv_nmos w={switch_w} l={switch_l} ng={switch_fingers}
Vsg switch_gate 0 {vdd}
Vmt switch_sense switch 0
Imt 0 switch_sense {2 * current}

* RHIGH SEGMENTS OF THE BIAS AND START-UP CHAINS
XRB bias_segment 0 0 rhigh w={bias_w} l={bias_l} b=0 m=1
Vrb bias_segment 0 {segment_v}
XRS startup_segment 0 0 rhigh w={startup_w} l={startup_l} b=0 m=1
Vrs startup_segment 0 {segment_v}

.control
set numdgt = 12
let guard_failures = 0
* The figures of the operating point are set first while the constant plot is
* current, so that they print after the sweep
let vsg_mirror = 0
let gm_id_mirror = 0
let vgs_cascode = 0
let gm_id_cascode = 0
let r_switch = 0
let r_bias_segment = 0
let r_startup_segment = 0

* OPERATING POINT
setplot const
let guard_count = 0
op
let guard_count = length(v(mirror))
let guard_points = 1
let guard_bend = 0
let guard_end = 0
set guard_name = devices_op
.include guard.inc
let vsg_mirror = v(vdd) - v(mirror)
let gm_id_mirror = ln(i(Vmmh) / i(Vmml)) / (v(mirror_low) - v(mirror_high))
let vgs_cascode = v(cascode) - v(cascode_source)
let gm_id_cascode = ln(i(Vmch) / i(Vmcl)) / (v(cascode_high) - v(cascode_low))
let r_switch = v(switch) / i(Vmt)
let r_bias_segment = v(bias_segment) / -i(Vrb)
let r_startup_segment = v(startup_segment) / -i(Vrs)

* PASS DEVICE SWEEP
setplot const
let guard_count = 0
dc Vpg 0 3 1m
let guard_count = length(v(pass_gate))
let guard_wave = i(Vpd)
let guard_points = 3001
* The pass device's current bends by at most 9 nA between neighbours at the six
* corners, where a point off by 50 nA bends it by 0.1 uA.
let guard_bend = 0.1e-6
let guard_end = 0
set guard_name = devices_pass
.include guard.inc
let pass_error = i(Vpd) - v(pass_target)

* FIGURES
* meas prints vsg_pass itself
if guard_failures eq 0
  print vsg_mirror
  print gm_id_mirror
  print vgs_cascode
  print gm_id_cascode
  print r_switch
  print r_bias_segment
  print r_startup_segment
  meas dc vsg_pass when pass_error = 0 cross = 1
end
.endc

.end

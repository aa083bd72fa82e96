bgr_core loop devices one at a time, for the hand margins of the loop

* Sizes and currents come in as parameters from the design point. Each
* transistor is a diode at its current with 1 % copies below and above, so gm/Id
* follows from a central difference. The capacitances are read from a 1 MHz AC
* current into one node with every other terminal at AC ground.

Vdd vdd 0 {vdd}

* PASS DEVICE AT THREE CURRENTS
XMP0 p0 p0 vdd vdd sg13_hv_pmos w={pass_w} l={pass_l} ng={pass_fingers}
Ip0 p0 0 {pass_0}
XMP0L p0l p0l vdd vdd sg13_hv_pmos w={pass_w} l={pass_l} ng={pass_fingers}
Ip0l p0l 0 {0.99 * pass_0}
XMP0H p0h p0h vdd vdd sg13_hv_pmos w={pass_w} l={pass_l} ng={pass_fingers}
Ip0h p0h 0 {1.01 * pass_0}
XMP1L p1l p1l vdd vdd sg13_hv_pmos w={pass_w} l={pass_l} ng={pass_fingers}
Ip1l p1l 0 {0.99 * pass_1}
XMP1H p1h p1h vdd vdd sg13_hv_pmos w={pass_w} l={pass_l} ng={pass_fingers}
Ip1h p1h 0 {1.01 * pass_1}
XMP2L p2l p2l vdd vdd sg13_hv_pmos w={pass_w} l={pass_l} ng={pass_fingers}
Ip2l p2l 0 {0.99 * pass_2}
XMP2H p2h p2h vdd vdd sg13_hv_pmos w={pass_w} l={pass_l} ng={pass_fingers}
Ip2h p2h 0 {1.01 * pass_2}

* BUFFER DEVICE AT ITS SHARE OF THE BUFFER CURRENT
XMBL bl bl 0 0 sg13_hv_nmos w={buffer_w} l={buffer_l} ng=1
Ibl 0 bl {0.99 * buffer_a}
XMBH bh bh 0 0 sg13_hv_nmos w={buffer_w} l={buffer_l} ng=1
Ibh 0 bh {1.01 * buffer_a}

* GATE AND DRAIN OF MP AT ITS STANDING CURRENT
* One copy takes the AC source at its gate and the other at its drain.
XMPC pc pg vdd vdd sg13_hv_pmos w={pass_w} l={pass_l} ng={pass_fingers}
Vpd pc 0 {drain_v}
Vpg pg 0 dc 0 ac 1
XMPD pdd pdg vdd vdd sg13_hv_pmos w={pass_w} l={pass_l} ng={pass_fingers}
Vpdd pdd 0 dc {drain_v} ac 1
Vpdg pdg 0 0

* COMPENSATION AND NG CAPACITORS
XCC cc 0 cap_cmim w={cc_side} l={cc_side}
Vcc cc 0 dc 0 ac 1
XCN cn 0 cap_cmim w={ng_side} l={ng_side}
Vcn cn 0 dc 0 ac 1

.control
set numdgt = 12
let guard_failures = 0
* The figures of the operating point are set first while the constant plot is
* current, so that they print after the AC run
let dv_pass_0 = 0
let dv_pass_1 = 0
let dv_pass_2 = 0
let dv_buffer = 0

* OPERATING POINT
setplot const
let guard_count = 0
op
let guard_count = length(v(p0))
let guard_points = 1
let guard_bend = 0
let guard_end = 0
set guard_name = loop_devices_op
.include guard.inc
* The 1 % copies set gm = 0.02 I / dv
let dv_pass_0 = v(p0l) - v(p0h)
let dv_pass_1 = v(p1l) - v(p1h)
let dv_pass_2 = v(p2l) - v(p2h)
let dv_buffer = v(bh) - v(bl)
let gate = v(p0)

* CAPACITANCES AT 1 MHZ
alter vpg dc = $&gate
alter vpdg dc = $&gate
setplot const
let guard_count = 0
ac lin 1 1e6 1e6
let guard_count = length(frequency)
let guard_points = 1
let guard_bend = 0
let guard_end = 0
set guard_name = loop_devices_ac
.include guard.inc
let c_pass_gate = abs(imag(i(vpg))) / (2 * pi * 1e6)
let c_pass_drain = abs(imag(i(vpdd))) / (2 * pi * 1e6)
let c_cc = abs(imag(i(vcc))) / (2 * pi * 1e6)
let c_ng_cap = abs(imag(i(vcn))) / (2 * pi * 1e6)

* FIGURES
if guard_failures eq 0
  print dv_pass_0
  print dv_pass_1
  print dv_pass_2
  print dv_buffer
  print c_pass_gate
  print c_pass_drain
  print c_cc
  print c_ng_cap
end
.endc

.end

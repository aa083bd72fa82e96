bgr_core stable states by a DC sweep of ngp, beside the states bench's ramp

.include ../../cells/bgr_cell.spice
.include ../../cells/bgr_core.spice
.option klu

.param code=20
Xcore vdd 0 vout fb fb ng ngp trim0 trim1 trim2 trim3 trim4 bgr_core
Vdd vdd 0 {vdd}
Vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vngp ngp 0 dc 0

* On the schematic at tt the sweep solves at every point, in 5 mV steps
.control
set numdgt = 12
dc Vngp -0.2 3.5 5e-3
let sweep_points = length(v(ngp))
let return = v(ng) - v(ngp)
let last = sweep_points - 1
let before = return[0,last - 1]
let after = return[1,last]
let falls = (before gt 0) * (after le 0)
let rises = (before le 0) * (after gt 0)
let sweep_stable = mean(falls) * (sweep_points - 1)
let sweep_unstable = mean(rises) * (sweep_points - 1)
meas dc sweep_crossing find v(ngp) when v(ng)=v(ngp) fall=1
print sweep_points
print sweep_stable
print sweep_unstable
.endc

.end

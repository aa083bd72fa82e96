bgr line regulation by a DC sweep, beside the line bench's supply steps

.include ../../cells/bgr_cell.spice
.include ../../cells/bgr_core.spice
.include ../../cells/bgr.spice
.option klu

Xbgr vdd 0 vout bgr
Vdd vdd 0 {vdd}

.control
set numdgt = 12
dc Vdd 2.7 3.6 0.05
let sweep = v(vout)
let sweep_points = length(sweep)
let sweep_low = sweep[0]
let sweep_high = sweep[length(sweep) - 1]
let sweep_mv = 1e3 * (vecmax(sweep) - vecmin(sweep))
print sweep_points
print sweep_mv
print sweep_low
print sweep_high
.endc

.end

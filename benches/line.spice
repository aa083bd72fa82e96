bgr line regulation, supply 2.7 to 3.6 V

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice
.include ../cells/bgr.spice

* KLU as in the op bench
.option klu

Xbgr vdd 0 vout bgr
Vdd vdd 0 {vdd}

.control
set numdgt = 12
dc Vdd 2.7 3.6 0.05
let sweep = v(vout)
let vout_low = sweep[0]
let vout_high = sweep[length(sweep) - 1]
let line_mv = 1e3 * (vecmax(sweep) - vecmin(sweep))
print line_mv
print vout_low
print vout_high
.endc

.end

bgr box temperature coefficient, -40 to 125 C

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice
.include ../cells/bgr.spice

* KLU as in the op bench
.option klu

Xbgr vdd 0 vout bgr
Vdd vdd 0 {vdd}

.control
set numdgt = 12
* 16 points in 11 C steps keep the extracted runs within CI's time
dc temp -40 125 11
let sweep = v(vout)
let vout_cold = sweep[0]
let vout_hot = sweep[15]
let vout_max = vecmax(sweep)
let vout_min = vecmin(sweep)
* The sweep holds 27 C only between 26 and 37 C, so it is read there
let vout_27 = sweep[6] + (sweep[7] - sweep[6]) / 11
let tc_ppm = 1e6 * (vout_max - vout_min) / (vout_27 * 165)
print tc_ppm
print vout_cold
print vout_27
print vout_hot
print vout_max
print vout_min
.endc

.end

diode stand-in swept from -40 to 125 C in steps of 1 C

.include crossing_diode.spice

Xbgr vdd 0 vout bgr
Vdd vdd 0 {vdd}

.control
set numdgt = 12
dc temp -40 125 1
let vout_cold = v(vout)[0]
let vout_27 = v(vout)[67]
let vout_hot = v(vout)[165]
let vout_max = vecmax(v(vout))
let vout_min = vecmin(v(vout))
print vout_cold
print vout_27
print vout_hot
print vout_max
print vout_min
.endc

.end

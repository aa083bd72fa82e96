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
let guard_failures = 0
setplot const
let guard_count = 0
dc Vdd 2.7 3.6 0.05
let guard_count = length(v(vout))
let guard_wave = v(vout)
let guard_points = 19
* The curve bends by at most 39 uV between neighbours at the six corners, on
* the schematic and after extraction. A point off it by 0.15 mV, a twentieth of
* the row's 3 mV, bends it by 0.3 mV.
let guard_bend = 0.3e-3
let guard_end = 0
set guard_name = line
.include guard.inc
let sweep = v(vout)
let vout_low = sweep[0]
let vout_high = sweep[length(sweep) - 1]
let line_mv = 1e3 * (vecmax(sweep) - vecmin(sweep))
if guard_failures eq 0
  print line_mv
  print vout_low
  print vout_high
end
.endc

.end

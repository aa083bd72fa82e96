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
let guard_failures = 0
* Two sweeps start from the operating point at 27 C and run outward. A fresh
* operating point at -40 C reached a state with vout near 1.9 V through
* ngspice's transient fallback at ss_cold after extraction. Steps of 12.25 C and
* 8.375 C are exact in binary.
let vout_27 = -1
let vout_hot = -1
let vout_max = -1
let vout_min = -1

* GUARD BOUNDS
* A smooth curve bends by about 0.1 mV between neighbours at these steps, and a
* wrong point has bent it by 115 mV. A steep straight curve does not bend.
* Above 100 C vout turns up, and the last three points of the hot sweep bend by
* up to 2.7 mV at the six corners after extraction, so that sweep has a bound
* of its own.
let cold_bend = 2e-3
let hot_bend = 5e-3

* HOT SWEEP
setplot const
let guard_count = 0
dc temp 27 125 12.25
let guard_count = length(v(vout))
let guard_wave = v(vout)
let guard_points = 9
let guard_bend = hot_bend
let guard_end = 0
set guard_name = tc_hot
.include guard.inc
let vout_27 = v(vout)[0]
let vout_hot = v(vout)[guard_count - 1]
let vout_max = vecmax(v(vout))
let vout_min = vecmin(v(vout))

* COLD SWEEP
setplot const
let guard_count = 0
dc temp 27 -40 -8.375
let guard_count = length(v(vout))
let guard_wave = v(vout)
let guard_points = 9
let guard_bend = cold_bend
let guard_end = 0
set guard_name = tc_cold
.include guard.inc
let vout_cold = v(vout)[guard_count - 1]
if vecmax(v(vout)) gt vout_max
  let vout_max = vecmax(v(vout))
end
if vecmin(v(vout)) lt vout_min
  let vout_min = vecmin(v(vout))
end

* FIGURES
let tc_ppm = 1e6 * (vout_max - vout_min) / (vout_27 * 165)
if guard_failures eq 0
  print tc_ppm
  print vout_cold
  print vout_27
  print vout_hot
  print vout_max
  print vout_min
end
.endc

.end

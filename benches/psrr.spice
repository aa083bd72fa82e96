bgr supply rejection, vdd to vout, no load

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice
.include ../cells/bgr.spice

* KLU as in the op bench
.option klu

Xbgr vdd 0 vout bgr
Vdd vdd 0 dc {vdd} ac 1

.control
set numdgt = 12
let guard_failures = 0

* SWEEP
* One operating point serves both figures. A point a decade from 10 Hz puts
* 10 Hz and 1 MHz among the six points.
setplot const
let guard_count = 0
ac dec 1 10 1meg
let guard_count = length(frequency)
let guard_wave = db(v(vout))
let guard_points = 6
let guard_bend = 0
let guard_end = 1meg
let guard_scale = real(frequency)
set guard_name = psrr
.include guard.inc

* POINTS AT 10 HZ AND 1 MHZ
* Each figure is read where the frequency vector holds its frequency to a part
* in 1e9, and that point must be there once.
let psrr_index = vector(guard_count)
let psrr_low_at = abs(real(frequency) / 10 - 1) le 1e-9
let psrr_high_at = abs(real(frequency) / 1meg - 1) le 1e-9
let psrr_low_found = mean(psrr_low_at) * guard_count
let psrr_high_found = mean(psrr_high_at) * guard_count
if (psrr_low_found ne 1) | (psrr_high_found ne 1)
  echo "Error: psrr sweep holds 10 Hz $&psrr_low_found times and 1 MHz $&psrr_high_found times, not once each"
  let guard_failures = guard_failures + 1
end

* FIGURES
if guard_failures eq 0
  let psrr_low_db = -db(v(vout)[vecmax(psrr_index * psrr_low_at)])
  let psrr_db = -db(v(vout)[vecmax(psrr_index * psrr_high_at)])
  print psrr_low_db
  print psrr_db
end
.endc

.end

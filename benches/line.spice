bgr line regulation, supply 2.7 to 3.6 V

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice
.include ../cells/bgr.spice

* KLU as in the op bench
.option klu

Xbgr vdd 0 vout bgr

* SUPPLY STEPS
* After extraction a DC sweep's Newton steps fail at some corners and restart
* cold (doc/operating_points.rst), while a transient shortens its step and keeps
* its state. The supply climbs in 19 steps of 50 mV, each 1 us long and held
* for 49 us, and vout is read 2 us before the end of each hold and 20 us
* earlier. The mirror's gate behind its 1 MOhm of rhigh settles with a time
* constant of about 5 us, so a read 10 us after a step is still 25 uV off.
Vdd vdd 0 pwl(
+ 0 2.7 50u 2.70 51u 2.75 100u 2.75 101u 2.80 150u 2.80 151u 2.85 200u 2.85
+ 201u 2.90 250u 2.90 251u 2.95 300u 2.95 301u 3.00 350u 3.00 351u 3.05
+ 400u 3.05 401u 3.10 450u 3.10 451u 3.15 500u 3.15 501u 3.20 550u 3.20
+ 551u 3.25 600u 3.25 601u 3.30 650u 3.30 651u 3.35 700u 3.35 701u 3.40
+ 750u 3.40 751u 3.45 800u 3.45 801u 3.50 850u 3.50 851u 3.55 900u 3.55
+ 901u 3.60)

.control
set numdgt = 12
let guard_failures = 0
setplot const
let guard_count = 0
tran 2u 950u
let guard_count = length(time)
let guard_wave = v(vout)
let guard_scale = time
let guard_points = 0
let guard_bend = 0
let guard_end = 950e-6
set guard_name = line_tran
.include guard.inc

* LEVELS
* linearize puts vout on the 2 us grid of the tran command, so that the reads
* keep every digit, which a meas would round to seven.
linearize v(vout)
let grid = v(vout)
let level_end = vector(19)
let level_early = vector(19)
let step = 0
while step lt 19
  let level_end[step] = grid[25 * (step + 1) - 1]
  let level_early[step] = grid[25 * (step + 1) - 11]
  let step = step + 1
end

let guard_count = length(level_end)
let guard_wave = level_end
let guard_points = 19
* The curve bends by at most 39 uV between neighbours at the six corners, on
* the schematic and after extraction. A point off it by 0.15 mV, a twentieth of
* the row's 3 mV, bends it by 0.3 mV.
let guard_bend = 0.3e-3
let guard_end = 0
* A level that still moves by 30 uV, a hundredth of the row's 3 mV, over the
* last 20 us of its hold has not settled. After extraction the levels move by
* up to 14 uV there, against 0.7 uV on the schematic.
set guard_settle
let guard_early = level_early
let guard_drift = 30e-6
set guard_name = line
.include guard.inc
let vout_low = level_end[0]
let vout_high = level_end[18]
let line_mv = 1e3 * (vecmax(level_end) - vecmin(level_end))
let settle_uv = 1e6 * vecmax(abs(level_end - level_early))
if guard_failures eq 0
  print line_mv
  print vout_low
  print vout_high
  print settle_uv
end
.endc

.end

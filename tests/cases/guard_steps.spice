guard on the levels of a stepped transient

* A divider of a source that climbs in three steps. drift is added to the
* early read of level drift_at, as a level that has not settled would show.
Vsource drive 0 pwl(0 1.0 10u 1.0 11u 1.1 20u 1.1 21u 1.2)
Rsource drive vout 1k
Rload vout 0 1k

.csparam drift={drift}
.csparam drift_at={drift_at}
.csparam bound={bound}

.control
set numdgt = 12
let guard_failures = 0
setplot const
let guard_count = 0
tran 0.1u 30u
let guard_count = length(time)
let guard_wave = v(vout)
let guard_scale = time
let guard_points = 0
let guard_bend = 0
let guard_end = 30e-6
set guard_name = tran
.include ../../benches/guard.inc

let level_end = vector(3)
let level_early = vector(3)
let step = 0
while step lt 3
  let read_end = 10e-6 * (step + 1) - 0.1e-6
  let read_early = read_end - 5e-6
  meas tran value_end find v(vout) at=$&read_end
  meas tran value_early find v(vout) at=$&read_early
  let level_end[step] = value_end
  let level_early[step] = value_early
  let step = step + 1
end
let level_early[drift_at] = level_early[drift_at] + drift

let guard_count = length(level_end)
let guard_wave = level_end
let guard_points = 3
let guard_bend = 0
let guard_end = 0
set guard_settle
let guard_early = level_early
let guard_drift = bound
set guard_name = steps
.include ../../benches/guard.inc
let level_last = level_end[2]
if guard_failures eq 0
  print level_last
end
.endc

.end

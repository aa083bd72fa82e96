guard on a transient of a divider

* From fail_after s the load has no solution, so the run stops there
Vsource drive 0 pwl(0 0 0.1u 0 0.101u 1.8)
Rsource drive vout 1k
Bload vout 0 I = (time >= fail_after) * (v(vout) > 0.9 ? 1m : -1m)

.csparam run_end={end}
.csparam asked_end={asked}

.control
set numdgt = 12
let guard_failures = 0
setplot const
let guard_count = 0
tran 10n $&run_end
let guard_count = length(time)
let guard_wave = v(vout)
let guard_scale = time
let guard_points = 0
let guard_bend = 0
let guard_end = asked_end
set guard_name = tran
.include ../../benches/guard.inc
let vout_end = v(vout)[guard_count - 1]
if guard_failures eq 0
  print vout_end
end
.endc

.end

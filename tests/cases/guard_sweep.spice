guard on a DC temperature sweep of an ideal curve

* CURVE
* A line of slope V/C and a parabola of bow V/C^2 from 1.8 V at 27 C, with a
* step of jump V at jump_at C alone. Above fail_above C the load has no DC
* solution, so the sweep stops there.
Bcurve curve 0 V = 1.8 + slope * (temper - 27) + bow * (temper - 27) * (temper - 27) + jump * (abs(temper - jump_at) < 1)
Rsource curve vout 1k
Bload vout 0 I = (temper > fail_above) * (v(vout) > 1.5 ? 1m : -1m)

.csparam sweep_stop={stop}
.csparam sweep_bend={bend}

.control
set numdgt = 12
let guard_failures = 0
* Nine points in 12.25 C steps from 27 C, as in the tc bench
setplot const
let guard_count = 0
dc temp 27 $&sweep_stop 12.25
let guard_count = length(v(vout))
let guard_wave = v(vout)
let guard_points = 9
let guard_bend = sweep_bend
let guard_end = 0
set guard_name = sweep
.include ../../benches/guard.inc
let vout_last = v(vout)[guard_count - 1]
if guard_failures eq 0
  print vout_last
end
.endc

.end

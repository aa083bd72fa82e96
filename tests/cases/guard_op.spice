guard on an operating point

* With fail at 1 the load has no solution
Vsource supply 0 1.8
Rsource supply vout 1k
Bload vout 0 I = fail * (v(vout) > 0.9 ? 1m : -1m)

.control
set numdgt = 12
let guard_failures = 0
setplot const
let guard_count = 0
op
let guard_count = length(v(vout))
let guard_points = 1
let guard_bend = 0
let guard_end = 0
set guard_name = op
.include ../../benches/guard.inc
let vout = v(vout)
if guard_failures eq 0
  print vout
end
.endc

.end

bgr operating point, no load

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice
.include ../cells/bgr.spice

* KLU solves the operating point of this many devices in seconds, where the
* default solver spends minutes in gmin stepping at ff and 125 C.
.option klu

Xbgr vdd 0 vout bgr
Vdd vdd 0 {vdd}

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
.include guard.inc
let vout = v(vout)
let idd_ua = -1e6 * i(Vdd)
let vce_q1 = v(xbgr.xcore.c1) - v(xbgr.xcore.xcell.ec)
let vce_q2 = v(xbgr.xcore.c2) - v(xbgr.xcore.xcell.e2)
let vcb_q1 = v(xbgr.xcore.c1) - v(xbgr.fb)
let vcb_q2 = v(xbgr.xcore.c2) - v(xbgr.xcore.xcell.b2)
let vce_max = vce_q1
if vce_q2 > vce_max
  let vce_max = vce_q2
end
let e = v(xbgr.fb)
if guard_failures eq 0
  print vout
  print idd_ua
  print vce_max
  print vce_q1
  print vce_q2
  print vcb_q1
  print vcb_q2
  print e
end
.endc

.end

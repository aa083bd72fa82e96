bgr load step, 0 to 200 uA and back

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice
.include ../cells/bgr.spice

* KLU as in the op bench
.option klu

.param cload=0

Xbgr vdd 0 vout bgr
Vdd vdd 0 {vdd}
Cload vout 0 {cload}

* LOAD
* Applied at 0.1 us and removed at 2.1 us, each with a 1 ns edge. A half of
* twice the 1 us limit lets a reference that meets it settle fully.
Iload vout 0 pwl(0 0 0.1u 0 0.101u 200u 2.1u 200u 2.101u 0)

.control
set numdgt = 12
let guard_failures = 0
let run_end = 4.1u
setplot const
let guard_count = 0
tran 5n $&run_end
let guard_count = length(time)
let guard_wave = v(vout)
let guard_scale = time
let guard_points = 0
let guard_bend = 0
let guard_end = run_end
set guard_name = step
.include guard.inc
if guard_failures eq 0
  let settle_wave = v(vout)
  let settle_scale = 1e9
  * ON EDGE
  let settle_from = 0.1u
  let settle_to = 2.1u
  set settle_figure = settle_on_ns
  .include settle.inc
  let vout_loaded = settle_final
  * OFF EDGE
  let settle_from = 2.1u
  let settle_to = run_end
  set settle_figure = settle_off_ns
  .include settle.inc
  let vout_unloaded = settle_final
  print vout_loaded
  print vout_unloaded
end
.endc

.end

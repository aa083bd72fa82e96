bgr start-up from a supply ramp, every node from zero

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice
.include ../cells/bgr.spice

* KLU as in the op bench. With ngspice's abstol of 1 pA on Newton's current
* test, the slow corners took 250 to 390 s a run after extraction. At 100 pA
* they take 75 to 100 s. The currents that set the start-up are microamperes
* (README, CI).
.option klu abstol=1e-10

.param ramp=1e-6

* FROM ZERO
Xbgr vdd 0 vout bgr
Vdd vdd 0 pwl(0 0 {ramp} {vdd})

* NG PRESET TO VDD
* A second copy has ng held at vdd by a switch until the ramp ends, so that MP
* is off when the supply is up and the start-up has to pull ng down.
Xpreset vdd_preset 0 vout_preset bgr
Vdd_preset vdd_preset 0 pwl(0 0 {ramp} {vdd})
Vhold hold 0 pwl(0 1 {ramp} 1 {ramp + 1n} 0)
Shold vdd_preset xpreset.ng hold 0 hold_switch
.model hold_switch sw vt=0.5 ron=1 roff=1e12

.csparam ramp_end={ramp}

.control
set numdgt = 12
let guard_failures = 0
* The run goes on 60 us after the ramp, past the row's limit
let run_end = ramp_end + 60u
setplot const
let guard_count = 0
tran 100n $&run_end uic
let guard_count = length(time)
let guard_wave = v(vout)
let guard_scale = time
let guard_points = 0
let guard_bend = 0
let guard_end = run_end
set guard_name = startup
.include guard.inc
if guard_failures eq 0
  let settle_from = ramp_end
  let settle_to = run_end
  let settle_scale = 1e6
  * FROM ZERO
  let settle_wave = v(vout)
  set settle_figure = startup_us
  .include settle.inc
  let vout_started = settle_final
  * PRESET
  let settle_wave = v(vout_preset)
  set settle_figure = startup_preset_us
  .include settle.inc
  let vout_preset_started = settle_final
  print vout_started
  print vout_preset_started
end
.endc

.end

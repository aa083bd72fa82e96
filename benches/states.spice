bgr_core stable states, ngp swept from vss to vdd with ng left to the circuit

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice

* KLU as in the op bench. With the default abstol of 1 pA, the ramp at
* hbt_bcs_res_wcs after extraction took 27 Newton iterations a time point and
* did not end within signoff's 30 minutes. With 100 pA it takes two. Gear
* integration passes the crossing at every corner, where the trapezoidal rule with
* this abstol stopped with "timestep too small" at ff_hot on the schematic.
.option klu method=gear abstol=1e-10

.param code=20

Xcore vdd 0 vout fb fb ng ngp trim0 trim1 trim2 trim3 trim4 bgr_core
Vdd vdd 0 {vdd}

* TRIM BITS
Vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}

* LOOP BREAK
* The ramp drives ngp through rdrive while rjoin leaves ng open. The check of
* a crossing swaps the two, which closes the loop, and solves an operating point
* from nodesets at the crossing.
.param rdrive=1 rjoin=1e15 crossing=0
Vdrive drive 0 dc 0
Rdrive drive ngp {rdrive}
Rjoin ng ngp {rjoin}
.nodeset v(ngp)={crossing} v(ng)={crossing}

.control
set numdgt = 12
let guard_failures = 0

* RAMP
* ngp runs past each rail by 1/16 of vdd, so that a state held at a rail shows
* as a crossing like any other, and is read on a grid of 289 points, 1/256 of
* vdd apart (10.5 to 14.1 mV at the corners). After extraction a DC sweep's
* Newton steps fail near the crossing and restart cold, and some restarts land
* on points where tap stands above vout. A slow ramp keeps its state instead.
let states_points = 289
let ramp_end = 3e-3
let supply = @vdd[dc]
let ramp_low = -supply / 16
let ramp_high = supply * 17 / 16
alter @vdrive[pwl] = [ 0 $&ramp_low $&ramp_end $&ramp_high ]
* The transient's operating point takes the source's dc value, not its first
alter @vdrive[dc] = $&ramp_low

* With the trapezoidal rule and steps up to the grid's, the ramp failed with
* "timestep too small" at the crossing at ff_hot and hbt_wcs_res_bcs, so the
* largest step is half the grid's.
setplot const
let guard_count = 0
let ramp_step = ramp_end / (states_points - 1)
let ramp_max = ramp_step / 2
tran $&ramp_step $&ramp_end 0 $&ramp_max
let guard_count = length(time)
let guard_wave = v(ng)
let guard_scale = time
let guard_points = 0
let guard_bend = 0
let guard_end = ramp_end
set guard_name = states_ramp
.include guard.inc
linearize v(ngp) v(ng)
let guard_count = length(v(ngp))
let guard_wave = v(ng)
let guard_points = states_points
let guard_bend = 0
let guard_end = 0
set guard_name = states
.include guard.inc
set ramp_plot = $curplot

* CROSSINGS
* A crossing where the return ng - ngp falls is a stable state, and one where
* it rises lies between two of them.
let stable_states = 0
let unstable_states = 0
let crossings = vector(states_points)
let landed = vector(states_points)
if guard_failures eq 0
  let sweep = v(ngp)
  let return = v(ng) - v(ngp)
  let tolerance = sweep[1] - sweep[0]
  let point = 1
  while point lt states_points
    let previous = return[point - 1]
    let present = return[point]
    if (previous gt 0) & (present le 0)
      let crossings[stable_states] = sweep[point - 1] + previous * (sweep[point] - sweep[point - 1]) / (previous - present)
      let stable_states = stable_states + 1
    end
    if (previous le 0) & (present gt 0)
      let unstable_states = unstable_states + 1
    end
    let point = point + 1
  end
end

* CONFIRMATION
* Each stable crossing is solved again as an operating point of the closed loop
* from nodesets at its ngp, and must land within one grid step of it. ngspice
* makes the op's vectors in a plot of their own, so the landing comes back to
* the ramp's plot through a variable.
let state = 0
while (guard_failures eq 0) & (state lt stable_states)
  let guess = crossings[state]
  alterparam rdrive = 1e15
  alterparam rjoin = 1
  alterparam crossing = $&guess
  reset
  setplot const
  let guard_count = 0
  op
  let guard_count = length(v(ngp))
  let guard_wave = v(ngp)
  let guard_points = 1
  let guard_bend = 0
  let guard_end = 0
  set guard_name = states_op
  .include guard.inc
  let value = v(ngp)
  set landed_value = $&value
  setplot $ramp_plot
  let landed[state] = $landed_value
  let miss = landed[state] - crossings[state]
  if abs(miss) gt tolerance
    echo "Error: the state at ngp = $&guess lands $&miss away, past $&tolerance"
    let guard_failures = guard_failures + 1
  end
  let state = state + 1
end

if guard_failures eq 0
  print stable_states
  print unstable_states
  * Each crossing prints under its own name, numbered from vss up
  let state = 0
  while state lt stable_states
    let number = state + 1
    let crossing = crossings[state]
    let landing = landed[state]
    echo "crossing_$&number = $&crossing"
    echo "landed_$&number = $&landing"
    let state = state + 1
  end
end
.endc

.end

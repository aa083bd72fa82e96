bgr_core trimmed to the target vout at 27 C, box temperature coefficient from -40 to 125 C

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice
* The target, the LSB, the default code and the search's count, from the design point
.include ../designs/bgr_trim.spice

* KLU as in the op bench
.option klu

* CODE AS BITS
* Code c shorts c units, so 31 - c of them stay in R1 and vout falls as c rises
.param trim_code = {trim_default_code}
.param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param trim_bit3 = {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param trim_bit4 = {floor(trim_code / 16) - 2 * floor(trim_code / 32)}
.csparam target = {trim_target_v}
.csparam lsb = {trim_lsb_v}
.csparam default_code = {trim_default_code}
.csparam most = {trim_search_ops}

* CORE WITH ITS LOOP CLOSED, AS IN BGR
Xcore vdd 0 vout fb fb ng ng bit0 bit1 bit2 bit3 bit4 bgr_core
Vdd vdd 0 {vdd}
Vbit0 bit0 0 {vdd * trim_bit0}
Vbit1 bit1 0 {vdd * trim_bit1}
Vbit2 bit2 0 {vdd * trim_bit2}
Vbit3 bit3 0 {vdd * trim_bit3}
Vbit4 bit4 0 {vdd * trim_bit4}

.control
set numdgt = 12
let last_code = 31
let span = 165
* State lives in the constant plot, which outlasts every analysis. Each analysis
* starts from the constant plot, so one that makes no plot leaves no vout to read.
let ops = 0
let code_a = default_code
let vout_a = -1
let code_b = 0
let vout_b = -1
let vout_default = -1
let step = 0
let slope = 0
let best = 0
let chosen = -1
let vout_chosen = -1
let swept = 0
let a_max = -1
let a_min = -1
let b_max = -1
let b_min = -1
let chosen_max = -1
let chosen_min = -1
let default_max = -1
let default_min = -1
let tc_ppm = -1
let tc_default_ppm = -1
let trim_code = -1
let trim_error_mv = 0
let trim_lsb_mv = 0

* GUARDS
* Every sweep is guarded by its count of points. A smooth bandgap curve bends by
* about 0.1 mV between neighbours at 11 C steps, and the bend grows with the
* square of the step, to about 0.23 mV at the 16.75 C steps of the sweeps to
* -40 C. Their bound of 2 mV leaves a factor of about 9 over that. Above 100 C
* vout turns up, by 2.1 to 2.7 mV between neighbours at 12.25 C steps on the
* schematic at tt and at both crossing corners, so the sweeps to 125 C take the
* 5 mV of the tc bench's hot sweep.
let guard_failures = 0
let guard_count = 0
let guard_points = 0
let guard_bend = 0
let guard_end = 0

* INPUTS
if lsb <= 0
  echo "error: tc_trim: the LSB of the design point is $&lsb V, not positive"
  quit
end
if default_code < 0 or default_code > last_code or default_code ne floor(default_code)
  echo "error: tc_trim: the default code $&default_code is not a whole code from 0 to $&last_code"
  quit
end
if most < 2
  echo "error: tc_trim: the search needs 2 operating points or more, the design point gives $&most"
  quit
end

* DEFAULT CODE
* Each operating point of the search is the first point of a sweep from 27 C to
* 125 C, so that the default code and the code that the search confirms need no
* further operating point for that half. A sweep keeps the corner's temperature
* as the circuit's own.
setplot const
let guard_count = 0
dc temp 27 125 12.25
let guard_count = length(v(vout))
let guard_wave = v(vout)
let guard_points = 9
let guard_bend = 5e-3
set guard_name = tc_trim_hot
.include guard.inc
if guard_count = 0
  echo "error: tc_trim: the operating point at the default code $&code_a failed"
  quit
end
if guard_count ne 9
  echo "error: tc_trim: the sweep from 27 C to 125 C at code $&code_a gave $&guard_count of its 9 points"
  quit
end
let vout_a = v(vout)[0]
let a_max = vecmax(v(vout))
let a_min = vecmin(v(vout))
let default_max = a_max
let default_min = a_min
let vout_default = vout_a
let ops = 1

* CODE SEARCH
* The design point's LSB gives the first guess. The second point gives the slope,
* and the search ends once the nearest code by that slope is one of the two.
let step = floor((vout_a - target) / lsb + 0.5)
if step = 0
  let step = 1
  if vout_a < target
    let step = -1
  end
end
let code_b = code_a + step
if code_b > last_code
  let code_b = last_code
end
if code_b < 0
  let code_b = 0
end
if code_b = code_a
  let code_b = code_a - step / abs(step)
end
while ops < most
  alterparam trim_code = $&code_b
  reset
  setplot const
  let guard_count = 0
  dc temp 27 125 12.25
  let guard_count = length(v(vout))
  let guard_wave = v(vout)
  let guard_points = 9
  let guard_bend = 5e-3
  set guard_name = tc_trim_hot
  .include guard.inc
  if guard_count = 0
    echo "error: tc_trim: the operating point at code $&code_b failed"
    quit
  end
  if guard_count ne 9
    echo "error: tc_trim: the sweep from 27 C to 125 C at code $&code_b gave $&guard_count of its 9 points"
    quit
  end
  let vout_b = v(vout)[0]
  let b_max = vecmax(v(vout))
  let b_min = vecmin(v(vout))
  let ops = ops + 1
  let slope = (vout_a - vout_b) / (code_b - code_a)
  if slope <= 0
    echo "error: tc_trim: vout does not fall from code $&code_a to code $&code_b, $&vout_a V to $&vout_b V"
    quit
  end
  let best = code_b + floor((vout_b - target) / slope + 0.5)
  if best > last_code
    let best = last_code
  end
  if best < 0
    let best = 0
  end
  if best = code_b
    let chosen = code_b
    let vout_chosen = vout_b
    let chosen_max = b_max
    let chosen_min = b_min
    break
  end
  if best = code_a
    let chosen = code_a
    let vout_chosen = vout_a
    let chosen_max = a_max
    let chosen_min = a_min
    break
  end
  let code_a = code_b
  let vout_a = vout_b
  let a_max = b_max
  let a_min = b_min
  let code_b = best
end
if chosen < 0
  echo "error: tc_trim: no code confirmed after $&most operating points, the next would be code $&code_b"
  quit
end
let trim_code = chosen
let trim_error_mv = 1e3 * (vout_chosen - target)
let trim_lsb_mv = 1e3 * slope
echo "trim_ops = $&ops"
print trim_code
print trim_error_mv
print trim_lsb_mv
* Only an end code can lie more than half a step from the target
if abs(vout_chosen - target) > slope / 2
  echo "error: tc_trim: the target $&target V lies past the trim range, code $&chosen gives $&vout_chosen V"
  quit
end

* SWEEPS TO -40 C AT THE CHOSEN AND THE DEFAULT CODE
* Each starts at 27 C from a reset, as the search's sweeps do. Fresh operating
* points at 125 C and -40 C each failed for one mismatch sample at
* hbt_wcs_res_bcs, the second through ngspice's transient fallback into a wrong
* state. Steps of 12.25 C and 16.75 C are exact in binary.
while swept < 2
  if swept = 0
    let code_b = chosen
  else
    let code_b = default_code
  end
  alterparam trim_code = $&code_b
  reset
  setplot const
  let guard_count = 0
  dc temp 27 -40 -16.75
  let guard_count = length(v(vout))
  let guard_wave = v(vout)
  let guard_points = 5
  let guard_bend = 2e-3
  set guard_name = tc_trim_cold
  .include guard.inc
  if guard_count ne 5
    echo "error: tc_trim: the sweep from 27 C to -40 C at code $&code_b gave $&guard_count of its 5 points"
    quit
  end
  if swept = 0
    if vecmax(v(vout)) > chosen_max
      let chosen_max = vecmax(v(vout))
    end
    if vecmin(v(vout)) < chosen_min
      let chosen_min = vecmin(v(vout))
    end
    let tc_ppm = 1e6 * (chosen_max - chosen_min) / (vout_chosen * span)
    let swept = 1
    if chosen = default_code
      let tc_default_ppm = tc_ppm
      let swept = 2
    end
  else
    if vecmax(v(vout)) > default_max
      let default_max = vecmax(v(vout))
    end
    if vecmin(v(vout)) < default_min
      let default_min = vecmin(v(vout))
    end
    let tc_default_ppm = 1e6 * (default_max - default_min) / (vout_default * span)
    let swept = 2
  end
end
let vout_27 = vout_chosen
if guard_failures eq 0
  print vout_default
  print vout_27
  print tc_ppm
  print tc_default_ppm
end
.endc

.end

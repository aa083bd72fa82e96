VBE of npn13G2 at a PTAT current and at a current ratio below it, -40 to 125 C

* The corner's models and .temp, and the parameters i0, t0 and ratio, are
* inserted above by `pavrefsizer fit`.

* PTAT CURRENTS
Bone 0 c_one I = i0 * (temper + 273.15) / t0
Bratio 0 c_ratio I = i0 / ratio * (temper + 273.15) / t0

* DEVICES
* Each collector takes its forced current and an ideal buffer holds the base at
* the collector, so VCB is 0 and the buffer supplies the base current. Beta is
* only 350 to 1030 at 13 to 185 nA, so a diode connection would read VBE up to
* kT/q / beta = 90 uV low at 125 C.
* The substrate is at ground as in the cell. Collector-substrate leakage then
* adds up to 84 uV to delta VBE at 125 C, which an NF linear in T does not follow.
Xone c_one b_one 0 0 npn13G2 Nx=1
Xratio c_ratio b_ratio 0 0 npn13G2 Nx=1
Eone b_one 0 c_one 0 1
Eratio b_ratio 0 c_ratio 0 1

.control
set num_threads=1
let swept = vector(35)
let vbe = vector(35)
let dvbe = vector(35)
let guard_failures = 0

* TEMPERATURE SWEEP
setplot const
let guard_count = 0
dc temp -40 125 5
let guard_count = length(v(c_one))
let guard_wave = v(c_one)
let guard_points = 34
* VBE bends by at most 25 uV between neighbours at the three corners of the
* fit. A point off by 50 uV, a tenth of the fit's residual limit, bends it by
* 0.1 mV.
let guard_bend = 0.1e-3
let guard_end = 0
set guard_name = vbe_sweep
.include guard.inc
let index = 0
while index < 34
  let swept[index] = "temp-sweep"[index]
  let vbe[index] = v(c_one)[index]
  let dvbe[index] = v(c_one)[index] - v(c_ratio)[index]
  let index = index + 1
end

* 27 C
option temp = 27
setplot const
let guard_count = 0
op
let guard_count = length(v(c_one))
let guard_points = 1
let guard_bend = 0
let guard_end = 0
set guard_name = vbe_27
.include guard.inc
let swept[34] = 27
let vbe[34] = v(c_one)
let dvbe[34] = v(c_one) - v(c_ratio)

* FIGURES
* Printed after the last analysis, since a solver note on stderr can land
* inside a line that stdout has not flushed yet.
version -s
if guard_failures eq 0
  let index = 0
  while index < 35
    let temp_$&index = swept[index]
    let vbe_$&index = vbe[index]
    let dvbe_$&index = dvbe[index]
    print temp_$&index
    print vbe_$&index
    print dvbe_$&index
    let index = index + 1
  end
end
.endc

.end

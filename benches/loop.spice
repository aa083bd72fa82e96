bgr_core loop gain by two Tian probes, tap to fb and ng to ngp

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice

* KLU as in the op bench
.option klu

* cload and iload come from the row's conditions
.param code=20

Xcore vdd 0 vout tap fb ng ngp trim0 trim1 trim2 trim3 trim4 bgr_core
Vdd vdd 0 {vdd}
Cload vout 0 {cload}
Iload vout 0 {iload}

* TRIM BITS
Vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}

* PROBES
* Each probe is a series source from the driving side and a current source
* into the driven side. Both stay at zero while the other probe runs, which
* joins its two points.
Vouter tap fb dc 0 ac 0
Iouter 0 fb dc 0 ac 0
Vinner ng ngp dc 0 ac 0
Iinner 0 ngp dc 0 ac 0

.control
set numdgt = 12
let guard_failures = 0
* Each run holds 20 points a decade from 100 Hz to 1 GHz
let loop_points = 141
* OUTER PROBE
alter @vouter[acmag] = 1
setplot const
let guard_count = 0
ac dec 20 100 1e9
let guard_count = length(frequency)
let guard_points = loop_points
let guard_bend = 0
let guard_end = 0
set guard_name = loop_outer_voltage
.include guard.inc
alter @vouter[acmag] = 0
alter @iouter[acmag] = 1
setplot const
let guard_count = 0
ac dec 20 100 1e9
let guard_count = length(frequency)
let guard_points = loop_points
let guard_bend = 0
let guard_end = 0
set guard_name = loop_outer_current
.include guard.inc
alter @iouter[acmag] = 0
* INNER PROBE
alter @vinner[acmag] = 1
setplot const
let guard_count = 0
ac dec 20 100 1e9
let guard_count = length(frequency)
let guard_points = loop_points
let guard_bend = 0
let guard_end = 0
set guard_name = loop_inner_voltage
.include guard.inc
alter @vinner[acmag] = 0
alter @iinner[acmag] = 1
setplot const
let guard_count = 0
ac dec 20 100 1e9
let guard_count = length(frequency)
let guard_points = loop_points
let guard_bend = 0
let guard_end = 0
set guard_name = loop_inner_current
.include guard.inc
* LOOP GAINS
let tv = -ac1.tap / ac1.fb
let ti = -ac2.vouter#branch / (ac2.vouter#branch + 1)
let t_outer = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac3.ng / ac3.ngp
let ti = -ac4.vinner#branch / (ac4.vinner#branch + 1)
let t_inner = (tv * ti - 1) / (tv + ti + 2)
* MARGINS
* Each falling crossing of unity counts, and the least margin stands. The
* crossing is interpolated in log frequency between the two points around it.
let last = length(frequency) - 2
let hertz = real(frequency)
let pm_deg = 1e9
let undecided = 0
foreach probe outer inner
  let gain = db(t_$probe)
  let phase = 180 / pi * cph(t_$probe)
  let margin_$probe = 1e9
  let crossover_$probe = 0
  let crossings = 0
  let index = 0
  while index le last
    if gain[index] ge 0 and gain[index + 1] lt 0
      let share = gain[index] / (gain[index] - gain[index + 1])
      let here = 180 + phase[index] + share * (phase[index + 1] - phase[index])
      let here = here - 360 * floor((here + 180) / 360)
      let crossings = crossings + 1
      if here lt margin_$probe
        let margin_$probe = here
        let crossover_$probe = hertz[index] * (hertz[index + 1] / hertz[index]) ^ share
      end
    end
    let index = index + 1
  end
  if crossings eq 0
    echo no falling crossing of unity at $probe, so no margin is printed
    let undecided = 1
  end
  if margin_$probe lt pm_deg
    let pm_deg = margin_$probe
  end
end
let pm_outer_deg = margin_outer
let pm_inner_deg = margin_inner
let crossover_outer_hz = crossover_outer
let crossover_inner_hz = crossover_inner
if (undecided eq 0) & (guard_failures eq 0)
  print pm_deg
  print pm_outer_deg
  print crossover_outer_hz
  print pm_inner_deg
  print crossover_inner_hz
end
.endc

.end

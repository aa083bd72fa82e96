bgr_core at one trim code, vout from -40 to 125 C

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice

* KLU as in the op bench
.option klu

* CODE AS BITS
* trim_code comes from the run's parameters, as in benches/tc_trim.sp
.param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param trim_bit3 = {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param trim_bit4 = {floor(trim_code / 16) - 2 * floor(trim_code / 32)}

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
let guard_failures = 0
* Set while the constant plot is current, so that it prints after the sweep
let vout_27 = -1

* 27 C
setplot const
let guard_count = 0
dc temp 27 27 1
let guard_count = length(v(vout))
let guard_points = 1
let guard_bend = 0
let guard_end = 0
set guard_name = tc_code_27
.include guard.inc
let vout_27 = v(vout)

* TEMPERATURE SWEEP
setplot const
let guard_count = 0
dc temp -40 125 5
let guard_count = length(v(vout))
let guard_wave = v(vout)
let guard_points = 34
* The curve bends by at most 0.74 mV between neighbours at tt, at the hot end
* for codes 0, 19 and 31. The bound is about four times that.
let guard_bend = 3e-3
let guard_end = 0
set guard_name = tc_code_sweep
.include guard.inc
let sweep = v(vout)
let points = length(sweep)

* FIGURES
if guard_failures eq 0
  print vout_27
  print points
  let index = 0
  while index < points
    let sweep_$&index = sweep[index]
    print sweep_$&index
    let index = index + 1
  end
end
.endc

.end

bgr_core at every trim code, 27 C

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice

* KLU as in the op bench
.option klu

* CORE WITH ITS LOOP CLOSED
Xcore vdd 0 vout fb fb ng ng bit0 bit1 bit2 bit3 bit4 bgr_core
Vdd vdd 0 {vdd}
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0

.control
set numdgt = 12
let supply = 3.3
option temp = 27
let guard_failures = 0
let codes = 32
let vout_all = vector(codes)
let code = 0
while code < codes
  let rest = code
  let bit = 0
  while bit < 5
    let level = supply * (rest - 2 * floor(rest / 2))
    if bit = 0
      alter Vbit0 dc = $&level
    end
    if bit = 1
      alter Vbit1 dc = $&level
    end
    if bit = 2
      alter Vbit2 dc = $&level
    end
    if bit = 3
      alter Vbit3 dc = $&level
    end
    if bit = 4
      alter Vbit4 dc = $&level
    end
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  setplot const
  let guard_count = 0
  op
  let guard_count = length(v(vout))
  let guard_points = 1
  let guard_bend = 0
  let guard_end = 0
  set guard_name = trim_code_$&code
  .include guard.inc
  let vout_all[code] = v(vout)
  destroy
  let code = code + 1
end

* FIGURES
if guard_failures eq 0
  let code = 0
  while code < codes
    let vout_code = vout_all[code]
    echo "vout_$&code = $&vout_code"
    let code = code + 1
  end
end
.endc

.end

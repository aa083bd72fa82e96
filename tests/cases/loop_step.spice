bgr_core closed-loop step of 1 mV between tap and fb, for the loop bench's margin

.include ../../cells/bgr_cell.spice
.include ../../cells/bgr_core.spice
.option klu

.param code=20

Xcore vdd 0 vout tap fb ng ngp trim0 trim1 trim2 trim3 trim4 bgr_core
Vdd vdd 0 {vdd}
Cload vout 0 {cload}
Iload vout 0 {iload}

Vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}

* The step enters where the loop bench breaks the outer loop
Vouter tap fb pwl 0 0 1u 0 1.001u 1m
Vinner ng ngp 0

.control
set numdgt = 12
tran 4n 7u 0 4n
* Uniform points, so that an index is a time
linearize v(vout)
let before = mean(v(vout)[150,240])
let after = mean(v(vout)[1500,1740])
let excursion = (v(vout) - before) / (after - before)
let overshoot_pct = 100 * (vecmax(excursion) - 1)
let step_mv = 1e3 * (after - before)
print overshoot_pct
print step_mv
.endc

.end

bgr_cell with load resistors and an amplifier, Fig. 2 of Brokaw

.include ../cells/bgr_cell.spice

* CELL
Xcell c1 c2 fb 0 bgr_cell

* LOAD RESISTORS
* The cell does not see the corner's supply. A fixed 1.3 V over 20k holds the
* collectors near 1.2 V, well inside the 1.5 V of VCE where the model's
* avalanche current reverses the base current.
Vload load 0 1.3
Rload1 load sense1 20k
Rload2 load sense2 20k
Vsense1 sense1 c1 0
Vsense2 sense2 c2 0

* AMPLIFIER
* Newton fails on this loop unless the output is limited, here by a tanh to
* 0.8 to 1.3 V. The output rests at 1.05 V, so the cell has no state without
* current. A gain of 1e5 over 20k leaves at most 0.25 V / 2e9 Ohm, near 0.1 nA
* or 0.003 % of the collector current, between the two sides.
Bamplifier fb 0 V = 1.05 + 0.25 * tanh(1e5 * (v(c1) - v(c2)) / 0.25)

.control
set num_threads=1

* FIGURES AT 27 C
* Made here in the constants plot, so that they outlive the plot of the op.
let cell_e = 0
let e_27 = 0
let fb_27 = 0
let b2_27 = 0
let e2_27 = 0
let ec_27 = 0
let cell_dvbe_mv = 0
let cell_i_ua = 0
let imbalance_27_pct = 0

* OPERATING POINT AT 27 C
option temp = 27
op
let cell_e = v(fb)
let e_27 = v(fb)
let fb_27 = v(fb)
let b2_27 = v(xcell.b2)
let e2_27 = v(xcell.e2)
let ec_27 = v(xcell.ec)
let cell_dvbe_mv = 1e3 * ((v(fb) - v(xcell.ec)) - (v(xcell.b2) - v(xcell.e2)))
let cell_i_ua = 0.5e6 * (i(Vsense1) + i(Vsense2))
let imbalance_27_pct = abs(200 * (i(Vsense1) - i(Vsense2)) / (i(Vsense1) + i(Vsense2)))

* TEMPERATURE SWEEP
* Steps of 15 C read the box TC within 0.5 ppm/C of steps of 5 C at tt.
dc temp -40 125 15
let e_sweep = v(fb)
let e_cold = e_sweep[0]
let e_hot = e_sweep[length(e_sweep) - 1]
let e_max = vecmax(e_sweep)
let e_min = vecmin(e_sweep)
if e_27 > e_max
  let e_max = e_27
end
if e_27 < e_min
  let e_min = e_27
end
let cell_tc_ppm = 1e6 * (e_max - e_min) / (e_27 * 165)
let imbalance_pct = vecmax(abs(200 * (i(Vsense1) - i(Vsense2)) / (i(Vsense1) + i(Vsense2))))
if imbalance_27_pct > imbalance_pct
  let imbalance_pct = imbalance_27_pct
end

* AMPLIFIER RANGE
if imbalance_pct > 0.1
  echo "error: the collector currents differ by more than 0.1 %, the amplifier left its range"
end

* FIGURES
print cell_e
print cell_tc_ppm
print cell_dvbe_mv
print cell_i_ua
print e_cold
print e_27
print e_hot
print e_max
print e_min
print fb_27
print b2_27
print e2_27
print ec_27
print imbalance_pct
.endc

.end

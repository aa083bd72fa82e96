bgr_cell with an ideal loop, typical corner

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

.include ../cells/bgr_cell.spice

* CELL
Xcell c1 c2 fb 0 bgr_cell

* COLLECTORS AT 1.2 V
Vcollector collector 0 1.2
Vsense1 collector c1 0
Vsense2 collector c2 0

* FORCED BASE LINE
* An ideal amplifier settles where the collector currents are equal. The bench
* forces fb instead of closing the loop, since Newton fails on a closed loop of
* this gain, and finds that point by a sweep at each temperature.
Vfb fb 0 1.0

* DIVIDER
* R4 only carries current to vout, so the bench adds its drop after the sweep.
Vdivider fb divider 0
R5 divider 0 213.2k

.control
set num_threads=1
let r4 = 146.8k
let temps = vector(34) * 5 - 40
let temps[33] = 27
let e_cell = temps * 0
let r4_ua = temps * 0
let base_ua = temps * 0
let index = 0

* TEMPERATURE LOOP
while index < length(temps)
  let t = temps[index]
  option temp = $&t
  dc Vfb 0.95 1.10 2m
  let imbalance = i(Vsense2) - i(Vsense1)
  meas dc e_found find v(fb) when imbalance=0
  meas dc ifb_found find i(Vfb) when imbalance=0
  meas dc divider_found find i(Vdivider) when imbalance=0
  let e_cell[index] = e_found
  let r4_ua[index] = -1e6 * ifb_found
  let base_ua[index] = -1e6 * (ifb_found + divider_found)
  destroy
  let index = index + 1
end

* FIGURES
let vout_all = e_cell + 1e-6 * r4 * r4_ua
let vout = vout_all[33]
let vout_max = vecmax(vout_all)
let vout_min = vecmin(vout_all)
let tc_ppm = 1e6 * (vout_max - vout_min) / (vout * 165)
let e_27 = e_cell[33]
let e_cold = e_cell[0]
let e_hot = e_cell[32]
let base_27_ua = base_ua[33]
print vout
print vout_max
print vout_min
print tc_ppm
print e_27
print e_cold
print e_hot
print base_27_ua
.endc

.end

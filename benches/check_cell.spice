bgr_cell balance at three temperatures for pavrefsizer check

.include ../build/check/bgr_cell_scaled.spice

* KLU solves this many devices in seconds where the default solver can
* spend minutes in gmin stepping.
.option klu

* CELL
Xcell c1 c2 fb 0 0 bgr_cell r1_scale={r1_scale} r3_scale={r3_scale}

* COLLECTORS AT 1.2 V
Vcollector collector 0 1.2
Vsense1 collector c1 0
Vsense2 collector c2 0

* FORCED BASE LINE
* The balance of an ideal loop is found by sweeping fb, as Newton fails on a
* closed loop of this gain. R4 and R5 are added from the printed currents.
Vfb fb 0 1.0

.control
let temps = vector(3) * 5 + 22
let e_all = temps * 0
let dvbe_all = temps * 0
let collector_all = temps * 0
let base_all = temps * 0
let b2_all = temps * 0
let gm_all = temps * 0
let r1_all = temps * 0
let guard_failures = 0
* The imbalance bends by at most 0.21 nA between neighbours with R1 scaled from
* 0.9 to 1.1 and with R3 shorted. A point off by 1 nA, 0.1 mV of E at the cell's
* 10 uS, bends it by 2 nA.
let check_bend = 2e-9
let index = 0

* TEMPERATURE LOOP
while index < 3
  let t = temps[index]
  option temp = $&t
  setplot const
  let guard_count = 0
  dc Vfb 0.80 1.40 2m
  let guard_count = length(v(fb))
  let imbalance = i(Vsense2) - i(Vsense1)
  let guard_wave = imbalance
  let guard_points = 301
  let guard_bend = check_bend
  let guard_end = 0
  set guard_name = check_at_$&t
  .include guard.inc
  let slope = deriv(imbalance)
  let dvbe = v(fb) - v(xcell.ec) - v(xcell.b2) + v(xcell.e2)
  let r1_ohm = v(xcell.ec) / (i(Vsense1) + i(Vsense2) - i(Vfb))
  meas dc e_found find v(fb) when imbalance=0
  meas dc dvbe_found find dvbe when imbalance=0
  meas dc collector_found find i(Vsense1) when imbalance=0
  meas dc base_found find i(Vfb) when imbalance=0
  meas dc b2_found find v(xcell.b2) when imbalance=0
  meas dc gm_found find slope when imbalance=0
  meas dc r1_found find r1_ohm when imbalance=0
  let e_all[index] = e_found
  let dvbe_all[index] = dvbe_found
  let collector_all[index] = collector_found
  let base_all[index] = base_found
  let b2_all[index] = b2_found
  let gm_all[index] = gm_found
  let r1_all[index] = r1_found
  destroy
  let index = index + 1
end

* FIGURES
* Index 0, 1 and 2 are 22, 27 and 32 C
let e_27 = e_all[1]
let slope_27 = (e_all[2] - e_all[0]) / 10
let dvbe_27 = dvbe_all[1]
let collector_27 = collector_all[1]
let base_27 = -base_all[1]
let fb_b2_27 = e_all[1] - b2_all[1]
let gm_27 = -gm_all[1]
let r1_27 = r1_all[1]
let r1_tcr = (r1_all[2] - r1_all[0]) / (10 * r1_all[1])
if guard_failures eq 0
  print e_27
  print slope_27
  print dvbe_27
  print collector_27
  print base_27
  print fb_b2_27
  print gm_27
  print r1_27
  print r1_tcr
end
.endc

.end

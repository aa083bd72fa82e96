bgr_cell with load resistors and an amplifier, Fig. 2 of Brokaw

.include ../cells/bgr_cell.spice

* KLU solves this many devices in seconds where the default solver can
* spend minutes in gmin stepping.
.option klu

* CELL
Xcell c1 c2 fb r1b 0 bgr_cell

* R1 TRIM AT THE DEFAULT CODE
* Code 20 leaves 11 trim units below the cell's R1, as bgr_core does.
XRT_1 r1b rt_1 0 rppd w=1e-06 l=5e-07 b=0 m=1
XRT_2 rt_1 rt_2 0 rppd w=1e-06 l=5e-07 b=0 m=1
XRT_3 rt_2 rt_3 0 rppd w=1e-06 l=5e-07 b=0 m=1
XRT_4 rt_3 rt_4 0 rppd w=1e-06 l=5e-07 b=0 m=1
XRT_5 rt_4 rt_5 0 rppd w=1e-06 l=5e-07 b=0 m=1
XRT_6 rt_5 rt_6 0 rppd w=1e-06 l=5e-07 b=0 m=1
XRT_7 rt_6 rt_7 0 rppd w=1e-06 l=5e-07 b=0 m=1
XRT_8 rt_7 rt_8 0 rppd w=1e-06 l=5e-07 b=0 m=1
XRT_9 rt_8 rt_9 0 rppd w=1e-06 l=5e-07 b=0 m=1
XRT_10 rt_9 rt_10 0 rppd w=1e-06 l=5e-07 b=0 m=1
XRT_11 rt_10 0 0 rppd w=1e-06 l=5e-07 b=0 m=1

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
* An ideal amplifier settles where the collectors sit at one voltage. Newton
* fails on a closed loop of that gain on the extracted cell, so the bench
* forces fb and finds the balance by a sweep at each temperature.
Vfb fb 0 1.04

.control
set numdgt = 12
let temps = vector(13) * 15 - 40
let temps[12] = 27
let e_all = temps * 0
let dvbe_all = temps * 0
let current_all = temps * 0
let fb_all = temps * 0
let b2_all = temps * 0
let e2_all = temps * 0
let ec_all = temps * 0
let guard_failures = 0
* Each sweep's split bends by at most 4.4 uV between neighbours at the six
* corners, on the schematic and after extraction. A point off by 50 uV bends it
* by 0.1 mV.
let cell_bend = 0.1e-3
let index = 0

* TEMPERATURE LOOP
while index < length(temps)
  let t = temps[index]
  option temp = $&t
  setplot const
  let guard_count = 0
  dc Vfb 0.90 1.20 2m
  let guard_count = length(v(fb))
  let split = v(c1) - v(c2)
  let guard_wave = split
  let guard_points = 151
  let guard_bend = cell_bend
  let guard_end = 0
  set guard_name = cell_at_$&t
  .include guard.inc
  let dvbe = v(fb) - v(xcell.ec) - v(xcell.b2) + v(xcell.e2)
  let current = 0.5 * (i(Vsense1) + i(Vsense2))
  meas dc e_found find v(fb) when split=0
  meas dc dvbe_found find dvbe when split=0
  meas dc current_found find current when split=0
  meas dc b2_found find v(xcell.b2) when split=0
  meas dc e2_found find v(xcell.e2) when split=0
  meas dc ec_found find v(xcell.ec) when split=0
  let e_all[index] = e_found
  let dvbe_all[index] = dvbe_found
  let current_all[index] = current_found
  let b2_all[index] = b2_found
  let e2_all[index] = e2_found
  let ec_all[index] = ec_found
  destroy
  let index = index + 1
end

* FIGURES
* Index 12 is 27 C, and 0 and 11 are -40 and 125 C
let cell_e = e_all[12]
let e_27 = e_all[12]
let e_cold = e_all[0]
let e_hot = e_all[11]
let e_max = vecmax(e_all)
let e_min = vecmin(e_all)
let cell_tc_ppm = 1e6 * (e_max - e_min) / (e_27 * 165)
let cell_dvbe_mv = 1e3 * dvbe_all[12]
let cell_i_ua = 1e6 * current_all[12]
let fb_27 = e_all[12]
let b2_27 = b2_all[12]
let e2_27 = e2_all[12]
let ec_27 = ec_all[12]
if guard_failures eq 0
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
end
.endc

.end

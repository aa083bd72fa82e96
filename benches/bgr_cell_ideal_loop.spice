bgr_cell with an ideal loop, typical corner

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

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

* COLLECTORS AT 1.2 V
Vcollector collector 0 1.2
Vsense1 collector c1 0
Vsense2 collector c2 0

* AMPLIFIER
* Newton fails on this loop unless the output is limited, here by a tanh to
* 0.8 to 1.3 V. A transresistance of 2e9 Ohm leaves near 0.1 nA between the
* collectors, 0.003 % of their current.
Bamplifier drive 0 V = 1.05 - 0.25 * tanh(2e9 * (i(Vsense1) - i(Vsense2)) / 0.25)
Vbase drive fb 0

* DIVIDER
* R4 only carries current to vout, so the bench adds its drop after the sweep.
R5 fb 0 208.334k

.control
set numdgt = 12
let r4 = 151.042k
let guard_failures = 0

* OPERATING POINT AT 27 C
let e_27 = 0
let base_27_ua = 0
let vout = 0
option temp = 27
setplot const
let guard_count = 0
op
let guard_count = length(v(fb))
let guard_points = 1
let guard_bend = 0
let guard_end = 0
set guard_name = ideal_loop_27
.include guard.inc
let e_27 = v(fb)
let base_27_ua = 1e6 * (i(Vbase) - v(fb) / 208.334k)
let vout = v(fb) + r4 * i(Vbase)

* TEMPERATURE SWEEP
setplot const
let guard_count = 0
dc temp -40 125 5
let guard_count = length(v(fb))
let vout_all = v(fb) + r4 * i(Vbase)
let guard_wave = vout_all
let guard_points = 34
* vout bends by at most 0.68 mV between neighbours, at the hot end. The bound
* is about four times that.
let guard_bend = 3e-3
let guard_end = 0
set guard_name = ideal_loop_sweep
.include guard.inc
let e_cold = v(fb)[0]
let e_hot = v(fb)[length(v(fb)) - 1]
let vout_max = vecmax(vout_all)
let vout_min = vecmin(vout_all)
if vout > vout_max
  let vout_max = vout
end
if vout < vout_min
  let vout_min = vout
end
let tc_ppm = 1e6 * (vout_max - vout_min) / (vout * 165)
let imbalance_pct = vecmax(abs(200 * (i(Vsense1) - i(Vsense2)) / (i(Vsense1) + i(Vsense2))))
if imbalance_pct > 0.1
  echo "error: the collector currents differ by more than 0.1 %, the amplifier left its range"
end

* FIGURES
if guard_failures eq 0
  print vout
  print vout_max
  print vout_min
  print tc_ppm
  print e_27
  print e_cold
  print e_hot
  print base_27_ua
end
.endc

.end

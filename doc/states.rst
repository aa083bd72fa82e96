The states bench
================

benches/states.spice counts the DC states of bgr_core, so that a second state
shows as a failed row rather than as an operating point that once lands on
vout at vdd. bgr_core runs with tap joined to fb and the trims at the default
code 20, as in bgr, and with the loop broken between ng and ngp.

- A ramp drives ngp through 1 Ohm from 1/16 of vdd below vss to 1/16 of vdd
  above vdd in 3 ms, while ng is left to the circuit. ng is tied to ngp only
  through 1e15 Ohm.
- The transient is read on a grid of 289 points, 1/256 of vdd apart (10.5 to
  14.1 mV at the corners).
- A crossing of ng = ngp where the return ng - ngp falls is a stable state,
  and one where it rises lies between two stable states. The bench prints
  stable_states, unstable_states and the ngp of each stable crossing.
- Each stable crossing is solved again as an operating point of the closed
  loop, with the two resistors swapped and nodesets of ng and ngp at the
  crossing. It must land within one grid step of the crossing, or the run
  prints an error line and no figure.

The project's row stable_states in signoff/bgr.toml holds the count to exactly
one at every corner after extraction.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - In the bench
   * - vdd, vss
     - the corner's supply and ground
   * - tap, fb
     - joined, as in bgr
   * - ngp
     - driven by the ramp, or joined to ng for the check of a crossing
   * - ng
     - left to the circuit
   * - trim0 to trim4
     - code 20

Normal operation
----------------

Below ngp of about 2.6 V at tt, MP holds vout near vdd and the cell's error
pulls ng to about 3.1 V, above ngp. Past the crossing MP carries less than the
divider and the cell need, and the amplifier pulls ng down to a few tens of
millivolts. The return falls through zero once, so the loop has one state.

The table below is the grid of the ramp at tt after extraction, around its
crossing. It comes from a copy of the bench that prints the grid, run on the
extracted netlist of a ``signoff sim`` run of the six corners on the tree of
f600964, at the earlier default code 19. Points count from 0 at 1/16 of vdd below vss. The
return changes sign once over all 289 points, which is the printed
stable_states. The bench printed a crossing at 2.62137 V, and the operating
point landed at 2.62645 V.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 24 22

   * - Point
     - ngp (V)
     - ng (V)
     - ng - ngp (V)
     - vout (V)
   * - 215
     - 2.5652
     - 3.1115
     - +0.5463
     - 2.4680
   * - 216
     - 2.5781
     - 3.1122
     - +0.5340
     - 2.2926
   * - 217
     - 2.5910
     - 3.1098
     - +0.5188
     - 2.1299
   * - 218
     - 2.6039
     - 3.1014
     - +0.4975
     - 1.9797
   * - 219
     - 2.6168
     - 3.0662
     - +0.4494
     - 1.8407
   * - 220
     - 2.6297
     - 1.8095
     - -0.8202
     - 1.6993
   * - 221
     - 2.6426
     - 0.5860
     - -2.0566
     - 1.5879
   * - 222
     - 2.6555
     - 0.2937
     - -2.3618
     - 1.4286
   * - 223
     - 2.6684
     - 0.2292
     - -2.4392
     - 1.3230

Between points 219 and 220 ng moves by 1.26 V for 12.9 mV of ngp. Linear
interpolation of the return between them gives 2.6168 V + 12.9 mV x 0.4494 /
(0.4494 + 0.8202) = 2.6214 V, the printed crossing. The interpolation
cannot miss the state by more than one grid step, which is the bound on the
check.

The ramp lags. The mirror's gate behind its 1 MOhm of rhigh settles with a
time constant of about 5 us, and the ramp moves ngp by 1.24 mV a microsecond
at tt, so the crossing reads 2.0 to 5.2 mV below the operating point at the six
corners. That is inside the grid step, and the operating point is the figure
that counts.

Why a ramp
----------

We first swept ngp by a DC sweep on the extracted netlist, in steps of 1/256
of vdd from vss to vdd. It read one state at tt, ss_hot, ff_hot and
hbt_wcs_res_bcs. At ss_cold the Newton step near the crossing failed, gmin
and source stepping failed after it, and ngspice's transient fallback reached
points that are not solutions, with tap above vout (vout 0.57 V and fb
1.20 V at ngp = 1.92 V). The sweep showed a crossing at 1.880 V whose
operating point landed 34.5 mV away, so the run failed. At hbt_bcs_res_wcs the
sweep restarted three times, took 367 s and failed the same way, 67 mV away.
Those are the same cold restarts that moved the line bench to held steps
(doc/operating_points.rst, The line bench by held steps). A transient keeps its
state where a Newton solve fails.

With time steps up to the grid step of 10.4 us, the ramp failed with
"timestep too small" at one npn13G2 at the crossing at ff_hot and
hbt_wcs_res_bcs, on the schematic and after extraction, and once at tt after
extraction. The runs below are on the extracted netlist of the layout of
f600964, one run each on one core beside others.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Largest time step, damping
     - ff_hot
     - hbt_wcs_res_bcs
   * - 10.4 us, none
     - fails at 2.448 ms
     - fails at 2.299 ms
   * - 10.4 us, xmu = 0.3
     - solves, 46 s
     - fails at 2.295 ms
   * - 10.4 us, xmu = 0.3, on a grid of 145 points
     - fails at 2.462 ms
     - fails at 2.295 ms
   * - 2.6 us, none
     - solves, 69 s
     - solves, 37 s
   * - 1.3 us, none
     - solves, 90 s
     - solves, 61 s
   * - 5.2 us, xmu = 0.3
     - solves, 23 s
     - solves, 29 s

The bench first kept half a grid step, 5.2 us, with xmu = 0.3. That solved
the six corners on the schematic and five after extraction, but at
hbt_bcs_res_wcs after extraction the ramp did not end within signoff's 30
minutes. A cut of its first 0.11 ms took 14,392 Newton iterations over 541
time points, 130 of them rejected, where the first 0.10 ms had taken 207 over
34. The cuts below ran on one core each beside other runs.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Change to the first 0.11 ms at hbt_bcs_res_wcs
     - Time points
     - Time
   * - none
     - 541
     - 247 s
   * - abstol = 1e-10
     - 32
     - 2.8 s
   * - gmin = 1e-10
     - 32
     - 2.5 s
   * - Gear integration
     - 86
     - 25 s
   * - the sparse solver in place of KLU
     - 73
     - 65 s
   * - xmu = 0.5, xmu = 0 or trtol = 30
     - 301 to 602 accepted
     - 107 to 317 s

Both changes that helped act at the smallest currents. abstol is the floor of
Newton's test on each branch current, and gmin is a conductance across every
junction. We took abstol at 100 pA, since it only changes when Newton stops,
where a larger gmin changes the circuit. The currents that decide the
crossing are microamperes.

With abstol at 100 pA and xmu = 0.3, the schematic at ff_hot stopped with
"timestep too small" at the crossing, while xmu = 0.2, a largest step of a
quarter grid step and Gear integration each passed it. The bench integrates by
Gear's method. It then solved the six corners on the schematic and after
extraction, and 24 runs more on the extracted netlists of the six corners with
the elements of each cell in four shuffled orders, all to the same landings.
With glibc's FMA and AVX2 code paths switched off
(``GLIBC_TUNABLES=glibc.cpu.hwcaps=-FMA,-AVX2``), the six extracted corners
of 220d785 read one state each, at the same landings to 0.01 mV as the
runs above.

The operating point of a crossing needed care too. We first made the ramp as
a voltage-controlled source, a piecewise-linear share times vdd, behind the
1e15 Ohm. The closed-loop operating point at ss_cold on the schematic then
failed gmin and source stepping and landed through the transient fallback at
1.943 V, 29 mV from the circuit's state. The same controlled source fed by a
dc value, the piecewise-linear source alone, or no source at all each solved
to 1.91464 V. An operating point of the closed loop with no source reaches
that state from nodesets anywhere from 1.80 to 2.50 V. The bench drives ngp
from a plain piecewise-linear source.

Time
----

After extraction a run takes 19 to 37 s on one core, and on the schematic 6
to 7 s. The table gives the six runs of the clean clone's ``.ci/run`` of
f600964 on eight cores, 146 core-seconds in all.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - stable_states
     - Crossing (V)
     - Landed (V)
     - Run (s)
   * - tt
     - 1
     - 2.62137
     - 2.62645
     - 20
   * - ss_cold
     - 1
     - 1.91266
     - 1.91469
     - 27
   * - ss_hot
     - 1
     - 2.09012
     - 2.09275
     - 22
   * - ff_hot
     - 1
     - 3.07561
     - 3.08080
     - 19
   * - hbt_wcs_res_bcs
     - 1
     - 2.15264
     - 2.15515
     - 21
   * - hbt_bcs_res_wcs
     - 1
     - 2.83718
     - 2.84188
     - 37

With abstol at 1 pA the cold corners cost the most. ss_cold took 1,505 time
points and 244 to 388 s, and raising ngspice's iteration limit a time point
from 10 to 40 left it at 341 s.

On the mismatch samples
-----------------------

Finding 24 of the design review began with an operating point of mismatch
sample 30 at hbt_wcs_res_bcs that once settled with vout at vdd. The row runs
at the nominal corners only, so we ran the bench outside CI on the extracted
netlist at hbt_wcs_res_bcs with the 30 samples of signoff's default draw
(``signoff sim signoff/bgr.toml states --corner hbt_wcs_res_bcs --samples
30``, on the tree of f600964). Every sample reads one stable state. The
landings span 2.1514 to 2.1598 V, and sample 30 lands at 2.15734 V. The 31
runs took 680 core-seconds on eight cores.

Cases
-----

tests/test_states.py runs the bench on the schematic at tt and on two small
circuits of the kit's devices in bgr_core's place.

- tests/cases/states_latch.spice holds two inverters from ngp to ng, a latch.
  The bench reads two stable states, one at each rail, and one unstable state
  between them, and both operating points land on their rails. The row fails.
- tests/cases/states_above.spice holds ng 0.5 V above vdd through a resistor,
  so the return never falls through zero within the ramp. The bench reads
  none, and the row fails. The source in the case stands for a second rail,
  which bgr_core does not have. A circuit whose ng stays within its rails
  always has a falling crossing somewhere in the ramp's range, which is why
  the ramp runs past both rails.
- On the schematic at tt, tests/cases/states_sweep.spice sweeps ngp by a DC
  sweep in 5 mV steps, which solves there. It reads one stable and no
  unstable state, and its crossing at 2.6258 V lies within 0.5 mV of the
  bench's operating point at 2.62633 V and within one grid step of its
  crossing at 2.6216 V.
- Planted patches move the landing to just past and just inside one grid step
  in both directions, move the nodesets to the other rail of the latch, stop
  the ramp half way and cut the grid by one point. Each either fails the run
  with its error line and no figure, or passes just inside.

Without the start-up branch
---------------------------

We ran the bench on a copy of the design point with the start-up branch
removed (tests/cases/startup_removed.patch, netlisted by ``pavrefsizer
netlist``), on the schematic at all six corners with the bench as committed.
It reads one stable state at every corner, landing on the same operating point as the design with the
branch (2.62633 V at tt, 1.91464 V at ss_cold, 3.08054 V at ff_hot).

Past the crossing, with MP off, ng stays within 40 mV of vss in both copies
at tt, so in DC the return stays below ngp and the loop has no state with MP
off. The branch is about time. Without it, what pulls ng down while the core
is off is small, and from ng preset at vdd the copy does not start within the
row's 50 us at tt with the 100 us ramp (README, Start-up, supply rejection
and noise). The states bench does not catch the removed branch, so the
specification's fault for it names startup_preset.

Design review findings
======================

The plan's design review found eleven faults, a second review of the plan
added four cases, and two later reviews ran the design after extraction. Each row names the test or run that covers it, or the part
that will bring it. A part that is not built yet also has a row in
signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The start-up branch holds the pass device off on a supply ramp, and
       releases at fb = E/2 where the cold core carries picoamperes.
     - high
     - Start-up sinks current from ng, cascode bias exists at power-up,
       release is sensed from the core current.
     - benches/startup.spice runs bgr from every node at zero at every corner
       and both ramps (the startup row), and a second copy with ng held at
       vdd until the ramp ends (the project's startup_preset row). Both meet
       in the signoff run that the README names under CI.
       tests/test_transient_benches.py applies a deliberate-test-bug patch
       that removes the start-up branch from a copy of the design point. The
       copy still starts from zero, since ng starts at vss, and fails to start
       with ng preset at tt and a 100 us ramp.
   * - 2
     - Miller compensation on ng misses 50 degrees at 100 pF and zero load,
       since MP gives 0.31 mS at 25 uA.
     - high
     - Indirect compensation to Q2's cascode source, budgeted with the kit's
       gm at 125 C and F0's spread over the passive corners.
     - benches/loop.spice at all 54 conditions in the signoff run that the
       README names under CI, with the crossover of section V beside the
       probe's in ``pavrefsizer check``. The first netlist of bgr_core read
       19 degrees at tt, 100 pF and no load
       (tests/cases/bgr_core_first_cut.spice, kept as a case in
       tests/test_loop_bench.py). README, Loop and compensation, names the
       changes that mended it.
   * - 3
     - A cascode gate taken from vout cancels the compensation and lifts F0
       above 4 MHz.
     - high
     - Cascode gates from a quiet bias branch decoupled to vss.
     - The cascode gates and the buffer's gate come from the rhigh divider
       from vdd with its replica and 1 pF to vss (CASCODE BIAS in
       cells/bgr_core.spice). The loop bench's outer probe reads 84 to 94
       degrees wherever the second pole lies far off (README, Loop and
       compensation).
   * - 4
     - Settling was budgeted from F0 alone, while complex poles and a 25 uA
       bleed into 100 pF take 1.3 to 2.8 us.
     - high
     - Budget from the closed-loop poles, indirect compensation and a
       class-AB pull-down driven from ng.
     - benches/step.spice at 0, 22 and 100 pF at every corner, both edges,
       in the signoff run that the README names under CI. settle_on and
       settle_off miss 1000 ns at most conditions and stand in
       signoff/pending with their figures. README, Loop and compensation,
       gives the cause and the lever.
   * - 5
     - tc_mc was given up at k = 9 on a wrong premise.
     - high
     - k sized from tc_mc at the typical corner, first cut k = 36 with
       curvature correction, mirror held to 0.1 mV of ΔVBE error.
     - In part. ``pavrefsizer size`` takes k as the smallest square unit
       whose 3 sigma mismatch tilt, with the mirror's and the default code's
       offsets, keeps the untrimmed box TC at the typical corner at or below
       40 ppm/C. It gives k = 49 (38.97 ppm/C by hand), and the array check
       confirms 49 and 392 devices on the GDS. tests/test_sizing.py covers
       the choice of unit. On the schematic in the signoff run that the README names under CI, tc_3sigma reads 37.4
       ppm/C and tc_mc misses at one sample of 30 (40.7 ppm/C), which
       stands in signoff/pending. The study of k against area is not built
       yet.
   * - 6
     - The TC budget at the crossing corners leaves almost nothing, with
       38 ppm/C from the ideal cell at hbt_wcs_res_bcs.
     - medium
     - Centre the PTAT term between the crossing corners, correct curvature
       at the typical corner, budget each systematic term.
     - In part. ``pavrefsizer size`` prints the curvature, the mismatch
       tilt, the R1/R2 count error and the TC per 0.1 mV of ΔVBE error,
       and tests/test_sizing.py covers each of those figures.
       The cell's stretch rows print its box TC after extraction at all six
       corners. ``pavrefsizer centre`` sets the default code on the extracted
       core at both crossings (tests/test_centre.py), and the tc and
       tc_crossing rows meet after extraction (README, After extraction).
   * - 7
     - The hand ΔVBE is 2.4 to 2.8 % low without the fitted emission
       coefficient.
     - medium
     - Fit NF and its TC and use them in the ΔVBE relation.
     - ``pavrefsizer fit`` fits NF and its TC from ΔVBE at 8:1, and
       equation 1 takes NF at the temperature. The ``check`` row for ΔVBE
       holds it to 0.5 %, and tests/test_vbe_fit.py recovers known figures
       from a synthetic VBE(T) table and checks a real run at tt.
   * - 8
     - The cascode level shift was budgeted without body effect.
     - medium
     - Budget VGS with body effect, collectors near 1.2 V, or npn13G2
       cascodes counted in the VCE row.
     - hv NMOS cascodes with a replica in their bias branch, budgeted with
       body effect by ``pavrefsizer size`` (tests/test_budgets.py). The vce
       row on the schematic holds at all 36 conditions (at most 1.27 V) in
       the signoff run that the README names under CI, and benches/op.spice prints each VCB of Q1 and Q2.
   * - 9
     - CI could run past 60 minutes.
     - medium
     - Time each bench on landing and the whole CI under
       ``taskset -c 0,1``, trim points or transients, never corners.
     - The CI time is written in the README with each landing.
   * - 10
     - A broad pending row lets a regression pass.
     - medium
     - A row once met is never listed again, and the list names each open
       item on its own row.
     - signoff/pending names each open item. The lock check of each
       ``signoff run`` compares it with the locked list, and signoff fails
       a row under which nothing fails.
   * - 11
     - Good line regulation reads as a unit error.
     - medium
     - line_mv under as_printed, compared once with two operating points.
     - benches/line.spice lists line_mv under as_printed, and
       tests/test_benches.py compares its ends with two operating points at
       2.7 V and 3.6 V. The line row on the schematic reads at most 2.25 mV
       in the signoff run that the README names under CI.

Cases of the second review
--------------------------

Each holds for the plan as written. The numbers are those of the plan's
design review. A case that is built names its run, and one that is not stands
in signoff/pending under the key given here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 40 22

   * - #
     - Case
     - Rule for the part that brings it
     - Covered by
   * - 12
     - A reference that never starts sits inside a band centred on its own
       final value, so startup_us reads near zero and passes. No row judges
       vout under the 200 uA load.
     - The startup band is centred on op's vout at the same corner and
       supply. A startup or step run whose final vout, loaded or not, lies
       outside 1.755 to 1.845 V fails.
     - Built. benches/settle.inc prints no figure when the final vout lies
       outside 1.755 to 1.845 V, so the row fails as not measured.
       tests/test_transient_benches.py plants a final value outside the
       window, and runs the start-up-removed copy.
   * - 13
     - Mismatch runs at the typical corner only, while the crossing corners
       carry about 31 ppm/C of PTAT tilt. A mismatch tilt of one sigma in the
       wrong sense passes 40 ppm/C there.
     - The R1/R2 trim comes with the first bgr release, and 30 mismatch
       samples run at both crossing corners with the trim applied, held to
       40 ppm/C as a project row.
     - Built. tc_trim_mc meets on the schematic at both crossing corners
       (README, The trim).
   * - 14
     - Cc closes a second loop through Q2's cascode, ng and MP that the probe
       between tap and fb never breaks. It can cross near 20 MHz with about
       24 degrees while the tap probe reads 90.
     - bgr_core brings ng out on two pins joined by a strap in bgr. The loop
       bench probes there too and reports the lesser margin as pm_deg.
     - Built. benches/loop.spice solves both probes in one run, each with
       the other point joined, and prints the lesser margin. At every one
       of the 54 conditions of the signoff run named under CI the probe at
       ng and ngp reads the lesser margin.
   * - 15
     - tc_mc relies on curvature correction that has no circuit, and rhigh
       may not set a ratio.
     - The plan dropped curvature correction from the first release and
       sizes k for tc_mc at the typical corner. bgr_core has no correction
       circuit, and rhigh sets no ratio (bias and start-up only). The tc_mc
       row on the schematic in the signoff run that the README names under CI misses at one sample.
     - release:curvature, bgr:spec:tc_mc/schematic

Repairs to bgr_cell
-------------------

A review of the landed cell found five places where its own checks could not
fail where they should. Each now has a case under tests/ that fails where it
should, or is a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Case
     - Repair
     - Covered by
   * - 1
     - With the emitter nets swapped in the generator, the array check
       passed, because it told Q1 from Q2 by window count.
     - The generator labels the ec and e2 trunks, and the check takes Q1 as
       the windows on ec and Q2 as those on e2.
     - tests/cases/emitters_swapped.patch, and a synthetic 1:1 array with
       the groups swapped, where the counts are equal.
   * - 2
     - Most failure messages of the array check had no case that made them
       fire.
     - One synthetic case for each message. The guard ring's Activ is found
       by its shape, so a ring without contacts reads as such, and each
       of its four sides must hold a contact. A single missing contact in
       a row still passes, since the rest of the row ties the substrate
       along that side. The grid
       pitch is the median step, so a stray window lands on its neighbour's
       position. Overlapping windows are counted from the drawn shapes.
     - tests/test_array_check.py, one test a message.
   * - 3
     - The netlist multiplier test could not fail, since bgr_cell is never
       instantiated.
     - ``pavrefsizer check netlist`` refuses kit resistors other than rppd
       and rhigh, ideal and plain passive elements, unknown devices and m=
       on the project's own subcircuits, over every file in cells/. CI runs
       it.
     - tests/test_netlist_check.py with a planted file for each message in
       tests/cases/.
   * - 4
     - The generator drew 8:1 at any ratio, and an even segment count
       shorted the last segment of a chain.
     - The generator draws any k that fills a unit and any ratio from 1 to
       8, with Q2 in pairs mirrored about the centre and the rest of the
       outer units as dummies. A chain end that lies across its segment
       from its track rises on Metal4. What cannot be drawn is refused in
       one error.
     - tests/test_layout_variants.py builds ratio 4, ratio 1, k = 49 and
       segment counts of 28, 9 and 16, each through the array check and
       signoff's LVS, and checks the refusals.
   * - 5
     - The design point keeps the zero-TC point of a single device at 2 uA,
       while Q1's devices carry 139 nA at k = 36.
     - A bench of the cell with an ideal loop at the typical corner, and
       ``pavrefsizer size``, which recomputes k, R1, R2, R3 and the divider
       from the VBE fit. The bench closes the loop through a limited
       amplifier and sweeps temperature in one DC run.
     - tests/test_cell_zero_tc.py checks vout against E through the divider,
       the box TC against its extremes, and the vout and tc rows, which now
       pass. Its bench gives 1.7993 V and 11.8 ppm/C on the committed
       design point.

Review of the changed plan
--------------------------

Five findings of the review of the changed plan bear on the circuit of
bgr_core, its loop and its trim.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Case
     - Fix
     - Covered by
   * - 16
     - The inner loop through Cc still misses 50 degrees.
     - ``size`` budgets the inner loop at all nine load conditions, and Cc
       feeds a current buffer of its own.
     - ``pavrefsizer size`` prints the hand margin at the nine conditions
       (pavrefsizer/loop.py, tests/test_loop.py). The probe at ng and ngp
       read 19 degrees on the first netlist. The mended bgr_core meets 50
       degrees at all 54 conditions in the signoff run that the README
       names under CI (README, Loop and compensation).
   * - 17
     - The trim target is not the least box TC.
     - Trim to the 27 C vout of the least box TC at tt, found by
       simulation, with equation 15 at 315.65 K beside it within 0.5 mV.
     - ``pavrefsizer size --write`` writes the target (tests/test_trim_target.py
       reruns its search). The row of ``pavrefsizer check`` misses by
       10.27 mV and stands in signoff/pending as release:check_trim_target.
   * - 18
     - The default code and k left an offset out.
     - The default code centres the crossing corners, and the k rule counts
       the mirror's and the default code's offsets.
     - ``pavrefsizer centre`` chose code 20 on the extracted core
       (README, The reference), tests/test_centre.py, and the tc row at all six
       corners in the signoff run that the README names under CI.
   * - 19
     - A quarter LSB a switch leaves slope after trim.
     - The sum of the five on-resistances stays below a quarter LSB, and
       the gates take their level through rhigh.
     - ``pavrefsizer size`` prints 0.456 mV for five switches against a
       quarter LSB of 0.582 mV at ss_hot. ``pavrefsizer check trim``
       (doc/trim_check.rst, tests/test_trim_check.py) finds no step above
       1.07 LSB.
   * - 20
     - The CI estimate undercounted the trimmed runs.
     - The code from one operating point and a confirming second, the
       untrimmed figure from the same run, sweeps of about 10 C steps.
     - The README gives each new bench's time on one core and the whole
       CI under ``taskset -c 0,1`` in the run it names under CI.

Third review and its change
---------------------------

The third review ran the landed design after extraction, and a review of the
changed plan followed. Findings 21, 25, 26, 27 and 34 bear on the output stage
and the refinement, which later work brings. The runs named below are those of
doc/operating_points.rst and of the README's sections After extraction and CI.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Case
     - Fix
     - Covered by
   * - 21
     - Settling misses by design, since the charge that ng takes over a load
       step comes through Cc and returns at the outer crossover.
     - The plan's Load step, an output stage that holds the inner loop at
       high load by other means than capacitance at ng.
     - Not built yet. settle_on and settle_off stand in signoff/pending with
       their figures after extraction.
   * - 22
     - Operating points after extraction fail on the kit's model, with NaN
       from VBIC's temperature limiting.
     - Solve with the kit's default model. ngspice's first Newton solve is
       skipped, gmin stepping moves by a factor of 3
       (``noopiter gminfactor=3``), no node has a shunt, and the tc bench
       sweeps outward from 27 C.
     - doc/operating_points.rst, which records the attempts at the failing
       condition, the whole runs that chose the gmin factor, the three
       whole runs without a shunt and with 1e12 and 1e14 Ohm, and the check
       of the solve against separate operating points and a merged copy.
       tests/test_benches.py holds the solution with and without
       ``noopiter`` to 0.1 mV and 0.2 ppm/C.
   * - 23
     - CI past its hard limit on two cores.
     - The solve first, then sweep points and transient lengths.
     - Not met on two cores. The clean clone's ``.ci/run`` of 220d785 under
       ``taskset -c 0,1`` was green in 7092 s, against the plan's 50 minutes,
       with 11,858 core-seconds in the spec group and the faults not yet
       entered (README, The time on two cores).
   * - 24
     - A suspected second DC state.
     - A bench that counts the stable states, with a row of exactly one.
     - benches/states.spice ramps ngp past both rails with the loop broken
       and confirms each stable crossing by an operating point, and the
       project's row stable_states holds the count to one at every corner
       after extraction (doc/states.rst). It met at all six corners in the
       clean clone's ``.ci/run`` of f600964, and read one state on each of
       the 30 mismatch samples at hbt_wcs_res_bcs in a ``signoff sim`` of
       the same tree. tests/test_states.py reads two states from a latch and
       none from a return above the range, and both fail the row.
   * - 25
     - The candidates leave a floor above the settling aim, and the release
       edge was untreated.
     - The floor and its levers with the 100 pF margin beside them, and the
       pull-down's peak as a refined size.
     - Not built yet. settle_off stands in signoff/pending with its figure.
   * - 26
     - The schematic aim assumed a fixed extraction loss.
     - The refinement's decks carry the extracted wiring capacitance.
     - Not built yet, with the refinement.
   * - 27
     - The refinement could end on a corner it never ran.
     - Rescreen all six corners at each new best, a closing run at all
       corners, and write only when it meets.
     - Not built yet, with the refinement.
   * - 28
     - The CI paragraph did not reach the hard limit.
     - Re-estimate from measured extracted runs, levers in order.
     - Not met. The README's CI section gives each bench's core-seconds in
       the whole run without a shunt, with the spec faults not yet entered.
   * - 29
     - A 'tool:' route would have judged rows on a changed model.
     - Solving with the kit's default model is a bench deliverable.
     - No row is listed with 'tool:'. signoff supplies the kit's model to
       every run, and ``noopiter gminfactor=3`` changes only how ngspice
       looks for the solution.

Fourth review and its change
----------------------------

The fourth review ran the landed design of 78df192 after extraction, and a
review of the changed plan followed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Case
     - Fix
     - Covered by
   * - 30
     - A sweep that ends early still yields a figure from the deck.
     - Every analysis checks its count of points, every transient its end
       time, and a failed analysis prints no figure.
     - benches/guard.inc in every bench. tests/test_guard.py runs a short
       sweep, a sweep one point short, a short transient, one 2 ppm short,
       a transient with no point and an op with no solution from
       tests/cases/guard_*.spice, and tests/test_benches.py the tc bench
       with a load that stops its sweep.
   * - 31
     - A sweep converges on a wrong point with no error.
     - The second-difference guard in every sweep, and no pending row for a
       solve.
     - The guard's planted jump and the cases just past each bound in
       tests/test_guard.py, the kinks in tests/test_tc_trim.py, and the tc
       row met at all six corners in the whole run without a shunt
       (doc/operating_points.rst).
   * - 32
     - The extracted netlist is ill-conditioned.
     - The shunt chosen from runs at every condition, then vss straps, then
       nodesets for runs that still fail.
     - The three whole runs of doc/operating_points.rst, The shunt at every
       condition, chose no shunt. The pieces below 10 mOhm are the guard
       ring's diffusion, which the kit's Magic deck gives no resistance, and
       a ring of taps that removed them still lost the line sweep, so the
       ring stays closed. The line bench holds its supply levels in a
       transient, which solved all 36 runs of six netlist orders (The order
       of the netlist, The line bench by held steps).
   * - 33
     - The selft = 0 nodeset route is slow.
     - A later technique, tried only for a run whose plain solve fails.
     - Not used, since every run solved plainly. The attempts at the
       failing condition in doc/operating_points.rst give its times.
   * - 34
     - A capacitor from ng to vdd cannot serve both loops.
     - The output stage with Cm from ng to vout.
     - Not built yet.
   * - 35
     - A pending row for one condition hides the rest of its row.
     - Every condition solves, and a row that stood for a solve leaves the
       list.
     - vout, vout_mc, tc, idd and vce are met at every condition on both
       extractions and leave signoff/pending. line leaves it with the held
       steps, met at all six corners (README, After extraction).
   * - 36
     - The nodeset route would slow every run of its bench.
     - Nodesets only for a run whose plain solve fails.
     - Not used, as for finding 33.
   * - 37
     - The budget still cannot fit, and fewer devices is no lever.
     - Transients and noise remeasured on the solved netlist, the faults
       counted before they enter.
     - Not met yet. The start-up bench runs with abstol at 100 pA, which cut
       its 12 runs from 2,324 to 680 core-seconds in ``signoff sim`` runs of
       the tree after 2654a8c, and the faults are estimated at 3,400 to
       3,800 core-seconds from the runs of f600964 (README, The time on two
       cores). The whole run on two cores took 7092 s.
   * - 38
     - A step bound on the sweep would void correct curves.
     - A second-difference bound, with a steep straight case that must pass.
     - tests/test_guard.py passes a straight curve of 0.8 mV/C and a smooth
       bandgap curve, and holds the tc bench's bounds from just inside and
       just past. The states bench guards its ramp's end and grid and
       re-solves each crossing as an operating point, which must land within
       one grid step, with planted cases in tests/test_states.py
       (doc/states.rst). Every crossing landed within one grid step at all
       six corners in the clean clone's ``.ci/run`` of f600964.
   * - 39
     - The landings were ordered so that each could time out.
     - The cuts and the solve land together, first.
     - The cuts in psrr and tc_trim land with the guards and the solve
       (doc/operating_points.rst, Time).
   * - 40
     - Code 19, centred on the schematic at the locked corners, missed
       40 ppm/C after extraction at hbt_wcs_res_bcs and 3.6 V.
     - Centre on the extracted core at both crossings, every MOS corner
       and both supplies.
     - Code 20, the row tc_crossing (tests/test_crossing.py).

Operating points after extraction
=================================

signoff runs every bench with ``noopiter gminfactor=3 abstol=1e-10`` and no
shunt. Each operating point skips ngspice's first Newton solve and goes
straight to gmin stepping, which moves gmin by a factor of 3 a step in place
of 10. Newton's current test stops at 100 pA in place of 1 pA (The current
tolerance, below). The tc bench
sweeps outward from its operating point at 27 C. The line bench steps its
supply in a transient in place of a DC sweep (The line bench by held steps,
below), and the states bench ramps ngp in a transient for the same reason
(doc/states.rst). The kit's model stays as it is, with self-heating on (selft = 1).
Every analysis of the benches passes benches/guard.inc before its figures
print (README, Guarded analyses).

Several runs below are of earlier submissions that did not land, so their
commits are not on main. Each such run used the extracted netlists and the
decks of 78df192 with only the options or the bench named beside it.

Why the first solve fails
-------------------------

ngspice's first Newton solve fails on bgr from a cold start at every condition
we ran, on the extracted netlist and on the schematic alike. It fails even from
nodesets of every net taken from a converged solution, with self-heating on or
off, with KLU or the sparse solver, and with the iteration limit raised to
1000. Gmin stepping then finds the solution in every case below but the first.

ngspice's fallbacks after a failed Newton solve did not always recover. That is
how nine runs of the first extracted sign-off found no operating point. At the
condition below, gmin stepping without the Newton solve before it found the
solution.

Attempts at the failing condition
---------------------------------

The condition is the op bench at hbt_wcs_res_bcs, 3.6 V and 27 C, which found
no operating point in the first extracted sign-off. Each run below used
signoff's extracted netlist of commit 78df192 and its header, and ran beside
three to five others on this machine's eight cores, so the times compare with
each other and not with CI.

.. list-table::
   :header-rows: 1
   :widths: 46 30 12 12

   * - Run
     - Result
     - Time
     - vout
   * - signoff's deck, shunt 1e14 Ohm, Newton first
     - gmin stepping, source stepping and the transient operating point
       failed
     - no value
     - none
   * - copy with selft = 0 on all 529 npn13G2
     - Newton failed, gmin stepping solved
     - 7.2 s
     - 1.815545 V
   * - kit's model, nodesets of all 2,871 nets from that solution
     - Newton failed, gmin stepping solved
     - 77 s
     - 1.815514 V
   * - the same with the shunt of 1e14 Ohm
     - Newton failed, gmin stepping solved
     - 81 s
     - 1.815517 V
   * - the same with 1000 Newton iterations
     - Newton failed, gmin stepping solved
     - 654 s
     - 1.815514 V
   * - the same with the sparse solver
     - Newton failed, gmin stepping solved
     - 352 s
     - 1.815505 V
   * - the selft = 0 copy with its own nodesets, sparse solver
     - Newton failed, gmin stepping solved
     - 282 s
     - 1.815541 V
   * - kit's model, nodesets and ``noopiter``
     - gmin stepping solved
     - 12.8 s
     - 1.815514 V
   * - kit's model and ``noopiter``, no nodesets, no shunt
     - gmin stepping solved
     - 10.1 s
     - 1.815514 V

The nodesets from a selft = 0 solution made the solve slower, not surer, so the
project carries no rewritten netlist and no nodesets. On the schematic at the
same condition, nodesets of all 1,526 nets from its own solution left the
Newton solve failing with KLU and with the sparse solver, with self-heating on
and off, and took 24 to 52 s against 2.9 s without them.

gmin stepping's own settings move its time. On the loop bench's operating
point at tt with 100 pF, ``gminfactor`` of 1.5, 2, 3, 5, 10 and 100 took 625,
562, 349, 873, 827 and 1189 iterations, and ``gminsteps`` of 3 fell through to
source stepping, which failed. The gmin factor's effect on whether a run solves
is below.

Whole runs with noopiter alone
------------------------------

A whole ``signoff run`` of an earlier submission, with ``noopiter`` alone and
outside CI on six cores, ran 294 simulations in the spec group on the extracted
netlists with wire resistance. Four of them gave no figure or a wrong one, and
two more reached their operating point only through ngspice's transient
fallback.

- The tc sweep at ss_cold and at ss_hot, which share the supply of 2.7 V, found
  no operating point at -40 C, its first point, and the transient fallback
  reached a state with vout near 1.9 V. The bench printed 387.6 ppm/C.
- The line sweep at ss_cold reached a like state at 3.6 V and printed 91.5 mV.
  At hbt_wcs_res_bcs one point of the sweep found no operating point, and the
  error voided the run.
- Two runs of a states bench, which is not part of this change, reached their
  operating point through the transient fallback.

A ``.ci/run`` of the same submission on a clean clone, under ``taskset -c 0,1``,
extracted the same layouts anew. Before we stopped it in the loop bench, it had
lost other runs: six operating points at 125 C at ff_hot and hbt_wcs_res_bcs,
the line sweep at ff_hot and hbt_wcs_res_bcs, and the tc sweep at tt, which
printed 275.5 ppm/C from a wrong state. The two extracted netlists differ in
their names and in their order, and the failures follow the netlist. The op
at ff_hot, 125 C and 2.7 V failed with ``noopiter`` on the second netlist both
times we ran it.

The gmin factor
---------------

The 15 runs that went wrong in either whole run were run again, each on its
own run's netlist, with four settings.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Options
     - Wrong or no figure
     - Where
   * - ``noopiter gminfactor=3``
     - 2
     - tc at ss_cold and ss_hot, from the operating point at -40 C
   * - ``noopiter rshunt=1e14``
     - 4
     - op at hbt_wcs_res_bcs and 3.6 V twice, line at ff_hot, tc at tt
   * - ``rshunt=1e14``, Newton first, as the first extracted sign-off
     - 4
     - the same four
   * - ``noopiter gminfactor=3 rshunt=1e14``
     - 5
     - op at ff_hot twice, line at ff_hot and ss_cold, tc at tt

Where two settings both solve a run they agree, for example 1.789809 V against
1.789811 V for the op at ff_hot, 125 C and 2.7 V. With the shunt the
transient fallback more often settles in a wrong state, such as 7.33 ppm/C at tt
where the right figure is 11.99. The tc bench therefore starts both of its
sweeps at 27 C. With ``noopiter gminfactor=3`` the new tc bench solved all six
corners on both netlists with no fallback, and the two netlists agree within
0.011 ppm/C at every corner.

An earlier ``signoff run --only spec`` of commit 78df192 with ``noopiter`` solved
every run, but its netlist of bgr held 232 resistors against 7,766 in the whole
runs, so it carried no wire resistance, for a reason we have not traced. Its
figures stand nowhere else.

The shunt at every condition
----------------------------

We ran the whole spec group three times on one extraction of this machine's
working tree, each with ``noopiter gminfactor=3`` and the decks of this change before its guards and
its cuts in psrr and tc_trim, outside CI. Each run held all 294 simulations of
op, tc, line, loop, step, startup, psrr, noise, tc_trim and the cell bench at
every corner, condition and sample. The three runs extracted the same netlist
byte for byte. A fallback below means that ngspice reached an operating point
only through its transient operating point, after gmin and source stepping
had failed.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 42

   * - Shunt on every node
     - Runs with no or a wrong figure
     - Runs through the fallback
     - Notes
   * - none
     - 0
     - 0
     - SIGNOFF OPEN on pm, settle_on and settle_off alone, 2226 s on six cores
   * - 1e12 Ohm
     - 6
     - 6
     - The same six runs, tc and line at ff_hot and four ops at ff_hot and
       at hbt_bcs_res_wcs with 2.7 V, failed through every fallback, so tc,
       line, idd and vce had no value. The solved runs moved by up to 0.06 ppm/C in tc_mc
   * - 1e14 Ohm
     - 7 in the first 284
     - 8 in the first 284
     - We stopped it in tc_trim. Five ops at ff_hot, ss_cold and ss_hot,
       line at ff_hot and tc at hbt_wcs_res_bcs failed through every
       fallback, and line at ss_cold solved through it

signoff/bgr.toml therefore gives no shunt. Without one, every run found its
operating point by gmin stepping, most after dynamic gmin stepping had failed
and true gmin stepping took over. The shunt also loads the circuit. With 1e12
Ohm the solved runs of tc_mc moved by up to 0.06 ppm/C against the run without
one.

The clean clone's extraction
----------------------------

The ``.ci/run`` of the change on a clean clone, named in the README's CI
section, extracted the same GDS, but for its time stamps, to a netlist with
other piece names and another order. On that netlist one run of the spec group
found no figure and four more went through the transient fallback.

- The line sweep at hbt_wcs_res_bcs lost its operating point at 3.45 V
  through every fallback. bgr:spec:line stands in signoff/pending for it.
- The loop bench's operating point at hbt_bcs_res_wcs with no load, at 0, 22
  and 100 pF, came through the transient fallback. They read pm 69.9, 63.4
  and 48.2 degrees against 69.3, 60.2 and 53.8 on the working tree's
  netlist, while at tt the two netlists agree within 0.002 degrees. A solution of the fallback can thus
  differ from the one that gmin stepping finds, and no guard of the loop
  bench sees it. pm stands in signoff/pending on its misses at other
  conditions.

We tried four changes of the line bench on that run's netlist, each outside
CI on one core, and ran the reversed sweep and the one with finer steps at all
six corners of both netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Line bench
     - Result
   * - ``itl2=200``, 50 mV steps
     - lost the sweep at 3.45 V at hbt_wcs_res_bcs again
   * - sweep from 3.6 V down to 2.7 V
     - solved all six corners of the clean clone's netlist, hbt_wcs_res_bcs
       in 15 s with 2.241 mV, and lost hbt_bcs_res_wcs and ss_hot on the
       working tree's
   * - 25 mV steps
     - solved 11 of the 12 runs, hbt_wcs_res_bcs among them with 2.242 mV.
       At ss_cold on the clean clone's netlist the transient fallback reached
       a wrong state and the guard fired on a bend of 32.7 mV
   * - five operating points from 2.7 to 3.6 V
     - the first, at 2.7 V after an ``alter`` of the supply, failed through
       every fallback

Neither change solved every corner of both netlists, and the bench moved to
held supply steps, below.

The order of the netlist
------------------------

The CI run of bf9706f extracted a third netlist, on which the line sweep
solved at all six corners, so the pending row that stood for the lost sweep
failed that run. Magic writes the pieces of a net in another order on every
run, and signoff sorts only the capacitors, so every extraction hands ngspice
the same circuit in another order. To see how much the order decides, we
shuffled the element lines of the clean clone's netlist with fixed seeds
(1 to 4) and ran the 50 mV sweep of bf9706f on each order, outside signoff with
its header and ``.spiceinit``, eight runs at a time on this machine's eight
cores.

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - Netlist
     - Runs solved
     - Notes
   * - as extracted, four orders, at ff_hot, hbt_wcs_res_bcs and ss_hot
     - 11 of 12
     - ss_hot lost at 3.45 V in one order. Every run restarted cold three or
       four times inside the sweep, and took 59 to 86 s. The solved figures
       of one corner spread by up to 1 uV between orders
   * - the 26 pieces below 10 mOhm merged, as extracted and in four orders
     - 13 of 13
     - no cold restart inside a sweep, 7 to 54 s, spread below 0.1 uV
   * - as extracted, 10 mV steps, two orders, all six corners
     - not finished
     - hbt_wcs_res_bcs lost at 3.14 V in both orders, and up to ten cold
       restarts a run elsewhere, so we stopped it

The tc bench of bf9706f on the same netlist in the four shuffled orders solved
all 24 runs, with at most one cold restart inside a sweep, and tc_ppm moved by
at most 0.008 ppm/C between orders at each corner.

A sweep restarts cold when the Newton solve from the last point fails. ngspice
then steps gmin from zero, which can land in another state or fail, as at
ss_cold with 25 mV steps above. The restarts follow the pieces below 10 mOhm,
whatever the step, and the order then decides which restart fails.

The line bench by held steps
----------------------------

The line bench now holds its supply at the 19 levels of 2.7 to 3.6 V in one
transient, 1 us to each step of 50 mV and 49 us at each level, and reads vout
2 us before the end of each hold and 20 us earlier. The transient starts from
the operating point at 2.7 V, which every sweep above solved, and where a
Newton solve fails it shortens its time step and keeps its state.

- A guard of the transient checks its end time, and the guard of the levels
  checks their count and their bend (0.3 mV, as for the sweep).
- The settle guard fails a run whose levels move by more than 30 uV over the
  last 20 us of their hold. The mirror's gate behind 1 MOhm of rhigh settles
  with a time constant of about 5 us on the schematic, where the levels move
  by 0.7 uV there. After extraction they move by up to 13.9 uV.

On the same netlist in the same five orders, and on the working tree's netlist
of the shunt runs, all 36 runs solved with no restart after the first
operating point. They took 61 to 141 s each, eight at a time.

.. list-table::
   :header-rows: 1
   :widths: 24 30 22 24

   * - Corner
     - line_mv over six netlists
     - Spread
     - Largest settle_uv
   * - ff_hot
     - 1.9646 to 1.9679 mV
     - 3.3 uV
     - 8.3 uV
   * - hbt_bcs_res_wcs
     - 1.1392 to 1.1491 mV
     - 9.8 uV
     - 11.4 uV
   * - hbt_wcs_res_bcs
     - 2.2376 to 2.2449 mV
     - 7.3 uV
     - 7.6 uV
   * - ss_cold
     - 1.1663 to 1.1719 mV
     - 5.6 uV
     - 13.9 uV
   * - ss_hot
     - 2.2061 to 2.2120 mV
     - 5.9 uV
     - 8.2 uV
   * - tt
     - 1.3814 to 1.3824 mV
     - 1.0 uV
     - 11.4 uV

The spread between orders of one netlist, at most 10 uV, is a third of a
percent of the row's 3 mV. On the clean clone's netlist the steps read within
5 uV of the sweep's figures where the sweep solved (1.3820 against 1.3774 mV
at tt, 2.2395 against 2.2412 mV at hbt_wcs_res_bcs on the merged copy).

The ``.ci/run`` of 26945fd on a clean clone extracted the clean clone's netlist
above byte for byte and solved the bench at all six corners, at most 2.239 mV
at hbt_wcs_res_bcs, in 456 core-seconds.

On the schematic at tt both analyses solve, and tests/test_benches.py holds
the steps to a DC sweep of tests/cases/line_sweep.spice. The steps read
1.374947 mV, 1.793249 V at 2.7 V and 1.794624 V at 3.6 V, and the sweep
1.375326 mV, 1.793249 V and 1.794624 V.

The check of the solve
----------------------

The solution that signoff's runs reach must be the circuit's. On the netlist of
the run without a shunt we ran, outside signoff, separate operating points at
-40, 27 and 125 C beside the tc sweeps' points, and an operating point of a
copy of the netlist in which the 38 pieces below 1 Ohm are merged into their
neighbours. Each used signoff's own deck of the op bench with its
temperature changed, on one core.

.. list-table::
   :header-rows: 1
   :widths: 22 16 20 20 22

   * - Corner and point
     - tc sweep
     - Separate op
     - Difference
     - Time of the op
   * - tt, -40 C
     - 1.794910 V
     - 1.794909 V
     - 1.0 uV
     - 96 s
   * - tt, 27 C
     - 1.795776 V
     - 1.795776 V
     - below 1 nV
     - 32 s
   * - tt, 125 C
     - 1.797137 V
     - 1.797138 V
     - 1.7 uV
     - 52 s
   * - tt, 27 C, merged copy
     - 1.795776 V
     - 1.795775 V
     - 1.4 uV
     - 9.5 s
   * - hbt_wcs_res_bcs, -40 C
     - 1.809060 V
     - 1.809067 V
     - 6.1 uV
     - 33 s
   * - hbt_wcs_res_bcs, 27 C
     - 1.814114 V
     - 1.814114 V
     - below 1 nV
     - 47 s
   * - hbt_wcs_res_bcs, 125 C
     - 1.820925 V
     - 1.820924 V
     - 0.7 uV
     - 49 s
   * - hbt_wcs_res_bcs, 27 C, merged copy
     - 1.814114 V
     - 1.814113 V
     - 0.4 uV
     - 21 s

Every point lies within 0.1 mV of the sweep's. The merged copy solves two to
three times faster than the netlist as extracted, which is the review's
finding of its ill-conditioning, but it reaches the same vout.

The vss pieces and nodesets
---------------------------

The plan's second technique draws the vss straps so that extraction leaves no
piece below 1 Ohm. The 24 pieces of 2 mOhm are not straps. They lie along the
bottom and top of bgr_cell's guard ring, at y = 76.5 and 233 um, between the
points where the dummies' Metal1 ties meet it. The kit's Magic deck gives
diffusion no sheet resistance, so a closed ring of Activ contacted along its
length extracts as pieces of 0.5 mOhm. The other pieces below 1 Ohm, of 0.16
to 0.99 Ohm, are Metal3 straps and the ring's Metal1.

We drew the ring once as taps of 3 um under a closed Metal1 ring, each tap one
row of contacts, as a trial outside the project. Extraction then left no vss
piece below 10 mOhm, and DRC and LVS passed. The 50 mV sweep on that netlist
still lost ss_hot at 2.9 V in all five orders, and reached a wrong state at
hbt_bcs_res_wcs in one, while 10 mV steps from 2.7 to 2.95 V passed 2.9 V at
ss_hot in one order. The taps also break
the closed ptap ring that the architecture asks for and the array check
holds, so the ring stays closed.

The third technique carries nodesets into a run that fails. A nodeset helps
only the first operating point of an analysis, which every run above solved,
and not a sweep's later points, so we did not build it.

The current tolerance
---------------------

With ngspice's abstol of 1 pA, some extractions lost runs that others
solved. The clean clone's ``.ci/run`` of an earlier submission
found no operating point for the op bench at hbt_bcs_res_wcs, 27 C and 2.7 V,
and three loop runs at hbt_bcs_res_wcs with no load came through the
transient fallback, one reading -92.6 degrees at 100 pF. signoff/bgr.toml
now runs every bench with abstol at 100 pA, against collector currents of
4.4 uA in the cell.

On that clean clone's netlist, outside CI and with plain ngspice on
signoff's decks, abstol at 100 pA solved the op deck (vout 1.77611 V, vce
at most 0.648 V), where 10 pA and 1 pA failed. It solved the three loop
decks without the fallback, with 53.7 degrees at 100 pF, 69.3 at 0 pF and
60.2 at 22 pF, against 53.8, 69.3 and 60.2 on the working tree's netlist
with 1 pA.

The whole ``signoff run`` of b18be1b and its clean clone's ``.ci/run``, the
second on a netlist of the same checksum as that clean clone's, solved every
run of the spec group with 100 pA and no fallback (README, CI).

The tc bench's 12 runs of the tc row, six corners at 2.7 and 3.6 V, were run
the same way on up to four extractions with each setting below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - tc bench
     - Result
   * - abstol 1 pA
     - lost two runs on one extraction
   * - abstol 1 pA, ``itl2=200``
     - lost hbt_bcs_res_wcs at 2.7 V
   * - abstol 1 pA, shunt of 1e12 Ohm
     - lost one run of two tried
   * - abstol 10 pA
     - lost hbt_bcs_res_wcs at 2.7 and 3.6 V on one extraction, 2 of 24
   * - abstol 100 pA
     - solved 48 of 48

At tt and 2.7 V the tc bench at 100 pA lies within 9.2 uV of a run with
reltol at 1e-6 at every point of the sweep, and at 1 pA within 0.85 uV. Over
the 12 runs, 100 pA and 10 pA differ by at most 9.8 uV and 0.034 ppm/C.
On the schematic at tt the tc bench prints the same figures to 12 digits with
abstol at 1 pA, 100 pA, 100 nA and 1 uA, so a test of that bench on the
schematic cannot tell the settings apart, and the check stands on the
extracted runs above.

The check of the technique
--------------------------

Skipping the first Newton solve must not move the solution. tests/test_benches.py
runs the op and tc benches on the schematic at tt with and without
``noopiter``, and holds vout within 0.1 mV and the box TC within 0.2 ppm/C. On
the extracted bgr of an earlier submission's whole run, the tc bench at tt gave
11.99356 ppm/C with ``noopiter`` and 11.99339 ppm/C without it, and vout at 27 C
1.795769 V both ways. Both runs went through gmin stepping, the second after
its Newton solve failed.

Time
----

An operating point by gmin stepping costs 6 to 10 s on the extracted bgr on one
core, and most benches solve one a run. The loop bench solves one for each of
its four AC runs, since ngspice repeats the operating point before every AC
analysis (``noopac`` applies to linear circuits only). The trimmed TC bench
solved six or seven a run. It now takes the search's operating points as the
first points of the sweeps to 125 C, which leaves three to five a run. On one
core, with at most one other run on the machine, mismatch sample 25 at
hbt_wcs_res_bcs took 90 s before and 79 s after.

Two cuts of this change were measured on the extracted netlist at one
condition each, on cores shared with one other run.

- psrr takes both of its figures from one ``ac dec 1 10 1meg`` in place of two
  ``ac lin`` runs, each with its own operating point. At tt ngspice took 13.1 s
  against 13.6 s, and both figures agree to 1e-9 dB. The review's 60 s against
  24 s did not recur, since gmin stepping alone already solves this deck's
  operating point quickly.
- tc_trim sweeps to -40 C in 16.75 C steps in place of 8.375 C. Run side by side
  at hbt_bcs_res_wcs without mismatch, the two took 234 and 242 core-seconds.
  On the schematic tc_ppm is unchanged and tc_default_ppm moves by at most
  0.0004 ppm/C at both crossing corners.

The README's CI section gives each bench's time in the whole run.

Known weakness
--------------

Without mismatch at hbt_wcs_res_bcs, the default code's sweep from 27 C to
125 C finds no solution at 51.5 C, and ngspice's fallback operating point fails
there too. The committed bench and the new one stop at the same point. The
tc_trim_mc row runs the 30 mismatch samples only, which all solved, so no row
shows it.

At hbt_bcs_res_wcs without mismatch, the default code's sweep to -40 C reaches
its last point through ngspice's transient fallback, about 2 mV below the
smooth curve, and the guard of that sweep fires (2.3 mV against 2 mV). No row
runs that condition either, and every mismatch sample of the run without a
shunt solved without the fallback.

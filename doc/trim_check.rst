Trim check of bgr_core
======================

bgr_core trims R1 with five bits at its vss end. Bit n shorts 2^n units of
rppd, so code 0 leaves all 31 units in series with the cell's R1 and code 31
none. A higher code therefore lowers E and vout. bgr holds the default code,
which ``pavrefsizer centre`` chose on the extracted bgr_core at both crossings.

``pavrefsizer check trim`` runs ``benches/trim_codes.spice`` once at the
typical corner, 3.3 V and 27 C. It steps the code from 0 to 31 with the loop
closed as in bgr and prints vout at each code. The check fails where vout
rises from one code to the next, and where a step passes 1.5 times the mean
step (the LSB).

The table is the output of ``make check-trim`` in the CI run that the README
names, on the schematic netlists in cells/. Run the same way on the extracted
bgr_core, the step from code 15 to 16 passes the check's 1.5 LSB bound (1.51
LSB), so the check fails there. On the schematic the largest step, 1.07 LSB,
lies between codes 15 and 16, where the four low bits turn off and bit 4 turns
on.

::

   code    vout (V)  step (mV)  step (LSB)
      0     1.85153
      1     1.84858      2.950        0.98
      2     1.84555      3.030        1.00
      3     1.84259      2.960        0.98
      4     1.83950      3.090        1.02
      5     1.83654      2.960        0.98
      6     1.83351      3.030        1.00
      7     1.83055      2.960        0.98
      8     1.82739      3.160        1.05
      9     1.82443      2.960        0.98
     10     1.82140      3.030        1.00
     11     1.81844      2.960        0.98
     12     1.81535      3.090        1.02
     13     1.81239      2.960        0.98
     14     1.80936      3.030        1.00
     15     1.80640      2.960        0.98
     16     1.80317      3.230        1.07
     17     1.80021      2.960        0.98
     18     1.79718      3.030        1.00
     19     1.79422      2.960        0.98
     20     1.79113      3.090        1.02
     21     1.78817      2.960        0.98
     22     1.78514      3.030        1.00
     23     1.78219      2.950        0.98
     24     1.77902      3.170        1.05
     25     1.77606      2.960        0.98
     26     1.77303      3.030        1.00
     27     1.77008      2.950        0.98
     28     1.76698      3.100        1.03
     29     1.76402      2.960        0.98
     30     1.76099      3.030        1.00
     31     1.75804      2.950        0.98
   LSB 3.016 mV, range 93.5 mV (+2.68 % to -2.50 % of vout at code 16)
   largest step 1.07 LSB, least 0.98 LSB
   trim check: pass

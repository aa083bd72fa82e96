Trim check of bgr_core
======================

bgr_core trims R1 with five bits at its vss end. Bit n shorts 2^n units of
rppd, so code 0 leaves all 31 units in series with the cell's R1 and code 31
none. A higher code therefore lowers E and vout. bgr holds the default code,
which ``pavrefsizer centre`` placed between the two crossing corners.

``pavrefsizer check trim`` runs ``benches/trim_codes.spice`` once at the
typical corner, 3.3 V and 27 C. It steps the code from 0 to 31 with the loop
closed as in bgr and prints vout at each code. The check fails where vout
rises from one code to the next, and where a step passes 1.5 times the mean
step (the LSB).

The table is the output of ``make check-trim`` in the CI run of commit 790e42b
that the README names. The largest step, 1.07 LSB, lies between codes 15 and 16, where the
four low bits turn off and bit 4 turns on.

::

   code    vout (V)  step (mV)  step (LSB)
      0     1.85060
      1     1.84764      2.960        0.98
      2     1.84462      3.020        1.00
      3     1.84166      2.960        0.98
      4     1.83857      3.090        1.03
      5     1.83562      2.950        0.98
      6     1.83259      3.030        1.01
      7     1.82964      2.950        0.98
      8     1.82647      3.170        1.05
      9     1.82352      2.950        0.98
     10     1.82050      3.020        1.00
     11     1.81754      2.960        0.98
     12     1.81445      3.090        1.03
     13     1.81149      2.960        0.98
     14     1.80847      3.020        1.00
     15     1.80551      2.960        0.98
     16     1.80228      3.230        1.07
     17     1.79933      2.950        0.98
     18     1.79630      3.030        1.01
     19     1.79335      2.950        0.98
     20     1.79025      3.100        1.03
     21     1.78730      2.950        0.98
     22     1.78427      3.030        1.01
     23     1.78132      2.950        0.98
     24     1.77816      3.160        1.05
     25     1.77520      2.960        0.98
     26     1.77218      3.020        1.00
     27     1.76922      2.960        0.98
     28     1.76613      3.090        1.03
     29     1.76317      2.960        0.98
     30     1.76015      3.020        1.00
     31     1.75719      2.960        0.98
   LSB 3.013 mV, range 93.4 mV (+2.68 % to -2.50 % of vout at code 16)
   largest step 1.07 LSB, least 0.98 LSB
   trim check: pass

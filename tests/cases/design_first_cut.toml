# First cut from the architecture's operating point budget. `pavrefsizer size`
# recomputes I, R1, R2, R3 and k from the VBE fit once that lands.

[bias]
current_a = 5e-6           # I, each side of the cell
current_budget_a = 5e-6
temp_c = 27
dvbe_v = 55.3e-3           # single-device runs at 8:1, 27 C (NF and its TC included)
vr1_v = 0.40               # V(R1) for zero TC, equation 2
cell_e_v = 1.066           # E for zero TC
vout_v = 1.8
divider_current_a = 5e-6
p1 = 1                     # equation 4

[array]
k = 36                     # Q1 devices; Q2 has ratio x k
ratio = 8
unit_columns = 6           # each unit is a 6 x 6 group
unit_rows = 6
device = "npn13G2"
nx = 1
pitch_x_um = 6.3           # substrate rings overlapped
pitch_y_um = 6.71

# Resistors are rppd segments of one width. R1 and R2 share one segment so that
# their ratio is a count ratio (29/8 = 3.625 against 3.617 for V(R1) = 0.40 V).
[resistor.r1]
ohm = 40.09e3
segments = 29
w_um = 1.0
l_um = 5.11
segment_ohm = 1382.9     # ngspice op of one segment, res_typ, 27 C

[resistor.r2]
ohm = 11.06e3
segments = 8
w_um = 1.0
l_um = 5.11
segment_ohm = 1382.9

[resistor.r3]
ohm = 24.03e3
segments = 17
w_um = 1.0
l_um = 5.23
segment_ohm = 1413.7

[resistor.r4]
ohm = 146.8e3

[resistor.r5]
ohm = 213.2e3

[resistor.dummies]
each_end = 2

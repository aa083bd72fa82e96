[bias]
current_a = 4.42213e-06
current_budget_a = 5e-06
temp_c = 27
dvbe_v = 0.0550383
vr1_v = 0.441271
cell_e_v = 1.04201
vout_v = 1.8
divider_current_a = 5e-06
p1 = 1

[array]
k = 49
ratio = 8
unit_columns = 7
unit_rows = 7
device = "npn13G2"
nx = 1
pitch_x_um = 6.3
pitch_y_um = 6.71

[resistor.r1]
ohm = 49784.4
segments = 36
w_um = 1
l_um = 5.11
segment_ohm = 1382.9

[resistor.r2]
segments = 9
w_um = 1
l_um = 5.11
segment_ohm = 1382.9

[resistor.r3]
ohm = 21921.1
segments = 16
w_um = 1
l_um = 5.06
segment_ohm = 1370.07

[resistor.r4]
ohm = 151598

[resistor.r5]
ohm = 208402

[resistor.dummies]
each_end = 2

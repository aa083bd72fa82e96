# Deliberate test bug: the array of the first cut drawn at 1:1, where Q1 and Q2 hold
# 36 windows each, so window counts cannot tell them apart. A layout drawn from this
# design point and checked against the first cut at 8:1, or drawn at 1:1 with the
# emitter nets of Q1 and Q2 swapped, must fail the array check.
# Only the tables that the generator reads are given, at the first cut's values.

[array]
k = 36
ratio = 1
unit_columns = 6
unit_rows = 6
device = "npn13G2"
nx = 1
pitch_x_um = 6.3
pitch_y_um = 6.71

[resistor.r1]
segments = 29
w_um = 1.0
l_um = 5.11

[resistor.r2]
segments = 8
w_um = 1.0
l_um = 5.11

[resistor.r3]
segments = 17
w_um = 1.0
l_um = 5.23

[resistor.dummies]
each_end = 2

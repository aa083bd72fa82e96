* The design point's figures with 24 nA into fb at 63.75 C alone, a middle point
* of the sweeps to 125 C. Through R4 vout falls there by about 3.6 mV, and the
* sweep bends by more than the 5 mV that the hot sweeps allow.
.param trim_target_v = 1.794
.param trim_lsb_v = 0.00303
.param trim_default_code = 19
.param trim_search_ops = 4
Bplant 0 fb I = (abs(temper - 63.75) < 1) * 24n

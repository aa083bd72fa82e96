* The design point's figures with 12 nA into fb at -6.5 C alone, the middle point
* of the sweeps to -40 C. Through R4 vout falls there by about 1.8 mV, and the
* sweep bends by about 3.4 mV between neighbours.
.param trim_target_v = 1.794
.param trim_lsb_v = 0.00303
.param trim_default_code = 19
.param trim_search_ops = 4
Bplant 0 fb I = (abs(temper + 6.5) < 1) * 12n

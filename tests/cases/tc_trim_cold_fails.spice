* The design point's figures with a load that has no DC solution below -20 C, so the
* search and its sweeps to 125 C pass and the sweep to -40 C stops
.param trim_target_v = 1.794
.param trim_lsb_v = 0.00303
.param trim_default_code = 19
.param trim_search_ops = 4
Bplant vout 0 I = (temper < -20) * (v(vout) > 1.5 ? 1 : -1)

* The design point's figures with a load that has no DC solution above 100 C, so the
* sweep of the default code to 125 C stops after its operating point at 27 C
.param trim_target_v = 1.794
.param trim_lsb_v = 0.00303
.param trim_default_code = 19
.param trim_search_ops = 4
Bplant vout 0 I = (temper > 100) * (v(vout) > 1.5 ? 1 : -1)

one rppd segment from {vdd}

V1 top 0 {vdd}
XR top 0 0 rppd w=1e-06 l=5e-06 b=0

.control
op
let supply = v(top)
let ohm = -v(top) / i(V1)
print supply
print ohm
.endc

.end

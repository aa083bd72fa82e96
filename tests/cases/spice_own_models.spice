a deck that loads its own corner

.lib cornerRES.lib res_typ
V1 top 0 1
XR top 0 0 rppd w=1e-06 l=5e-06 b=0

.control
op
let ohm = -v(top) / i(V1)
print ohm
.endc

.end

bgr output noise, 0.1 to 10 Hz

.include ../cells/bgr_cell.spice
.include ../cells/bgr_core.spice
.include ../cells/bgr.spice

* ngspice's noise analysis refuses KLU. With signoff's noopiter, a shunt of
* 1e15 Ohm on every node held the sparse solver in gmin stepping for 30 minutes
* at ff_hot on an extracted netlist, and without it every corner solved within
* 3 minutes.
.option sparse
* A first guess at the main nodes, from the typical corner, spares the default
* solver most of its gmin stepping. On the extracted netlist a guess at vout
* alone left the operating point past 8 minutes at tt.
.nodeset v(vout)=1.8 v(xbgr.fb)=1.039 v(xbgr.ng)={vdd - 0.674}
.nodeset v(xbgr.xcore.c1)=1.404 v(xbgr.xcore.c2)=1.405 v(xbgr.xcore.bias)={0.745 * vdd}
.nodeset v(xbgr.xcore.m1)={vdd - 0.973} v(xbgr.xcore.mirror_bias)={vdd - 0.973}
.nodeset v(xbgr.xcore.buffer)=1.535 v(xbgr.xcore.buffer_reference)=1.261 v(xbgr.xcore.pull)=0.712
.nodeset v(xbgr.xcore.replica)=0.731 v(xbgr.xcore.sense)={vdd - 0.096} v(xbgr.xcore.r1b)=0.021
.nodeset v(xbgr.xcore.xcell.ec)=0.437 v(xbgr.xcore.xcell.e2)=0.492 v(xbgr.xcore.xcell.b2)=1.038

Xbgr vdd 0 vout bgr
Vdd vdd 0 dc {vdd} ac 1

.control
set numdgt = 12
let guard_failures = 0
* The kit can give a fully-on hv NMOS, such as a trim switch, negative thermal
* noise. The spectrum is kept as power so that a negative sum shows.
set sqrnoise
setplot const
let guard_count = 0
* Five points a decade keep the extracted runs within CI time
noise v(vout) Vdd dec 5 0.1 10
let guard_count = length(noise1.onoise_spectrum)
let guard_points = 11
let guard_bend = 0
let guard_end = 0
set guard_name = noise
.include guard.inc
let noise_power_min = vecmin(noise1.onoise_spectrum)
if noise_power_min le 0
  echo "Error: output noise power density falls to $&noise_power_min V^2/Hz"
end
let noise_uv = 1e6 * sqrt(noise2.onoise_total)
let noise_1hz_nv = 1e9 * sqrt(noise1.onoise_spectrum[5])
if guard_failures eq 0
  print noise_uv
  print noise_1hz_nv
end
.endc

.end

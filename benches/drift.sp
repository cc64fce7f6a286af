Parix offset drift with the trim code held, from the corner's temperature to -40 and 125 C

.include ../spice/parix_channel.sp
.include common/static.inc

xafe vdd 0 rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q inn inn parix_afe

* ANTENNA
rantenna rf ret 92

.control
set num_threads=1
save v(out) v(xafe.vcmp)

* The first point is at the corner's own temperature. The bias nodesets of
* the static controls hold for the cold point too, where the bias core would
* otherwise land on its dead state.
op
option temp=-40
op
option temp=125
op
.include measure/drift.inc
.endc
.end

Parix channel noise at the antenna, code at mid-scale

.include ../spice/parix_channel.sp
.include common/static.inc

xafe vdd 0 rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q inn inn parix_afe

* ANTENNA
vantenna antenna ret dc 0 ac 1
rantenna antenna rf 92

.control
set num_threads=1
.include measure/noise.inc
.endc
.end

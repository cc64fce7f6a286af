Parix front end: rectified drain level of a steady 200 MHz carrier at -30 dBm available, code held at mid-scale

.include ../spice/parix_channel.sp
.include common/static.inc

xafe vdd 0 rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q inn inn parix_afe

* ANTENNA
.param pavail=1u
.param rant=92
.param vpeak={sqrt(8*rant*pavail)}
vantenna antenna ret dc 0 sin(0 {vpeak} 200meg 0 0 0)
rantenna antenna rf {rant}

.save v(xafe.det)

.control
set num_threads=1
.include measure/front.inc
.endc
.end

Parix readout loop: closed-loop bandwidth from the antenna and loop gain at the amplifier input, at rest and with out at 0.70 and 0.25 V

.include ../spice/parix_channel.sp
.include common/static.inc

* CHANNEL WITH ITS LOOP OPENED
xafe vdd 0 rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q inn fbn parix_afe
vinj inn fbn dc 0 ac 0
iinj 0 inn dc 0 ac 0

* ANTENNA
vantenna antenna ret dc 0 ac 1
rantenna antenna rf 92

.control
set num_threads=1
save v(out) v(inn) v(fbn) i(vinj)
.include measure/loop.inc

* The loop gain curve is kept in the run's folder for the datasheet.
wrdata loop_curve.txt tmag tphase

.include measure/levels.inc
.include measure/loop_levels.inc
.endc
.end

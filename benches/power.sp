Parix channel supply power after calibration

.include ../spice/parix_channel.sp
.include common/controls.inc

.param rant=92

xchannel vdd 0 rf ret out ov0 ov1 ov2 clk rst_n cal done parix_channel

* ANTENNA
vantenna antenna ret 0
rantenna antenna rf {rant}

.save v(out) v(done) v(supply) i(vsupply)

.control
set num_threads=1
tran 5n 44u 0 50n uic

.include measure/power.inc
.endc
.end

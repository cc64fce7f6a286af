Parix channel calibration: offset after the search, from a given starting offset

.include ../spice/parix_channel.sp
.include common/controls.inc

.param start_offset=0
.param rant=92
.param tstep=44u                       $ 1 mV gain step on the antenna

.csparam supply={vdd} start={start_offset}

xchannel vdd 0 rf ret out ov0 ov1 ov2 clk rst_n cal done parix_channel

* ANTENNA
* The starting offset is the DC level of the bench source, so it reaches the
* amplifier through the detector channel like any offset of the readout.
vantenna antenna ret pwl(0 {start_offset} {tstep} {start_offset} {tstep+20n} {start_offset+1m})
rantenna antenna rf {rant}

.save v(out) v(done) v(xchannel.xafe.vcmp) v(xchannel.t5) v(xchannel.t4) v(xchannel.t3)
+ v(xchannel.t2) v(xchannel.t1) v(xchannel.t0)

.control
set num_threads=1
tran 5n 47u 0 50n uic
.include measure/cal.inc
.endc
.end

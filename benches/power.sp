Parix channel supply power after calibration

.include ../spice/parix_channel.sp
.include common/controls.inc

.param rant=92

* TIMELINE
* done rises at 10.75 us (benches/cal.sp), and the supply current is averaged
* over the two clock periods from 0.75 us after it.
.param tread=11.5u
.param tstop={tread+1u}
.csparam tread={tread} tstop={tstop}

xchannel vdd 0 rf ret out ov0 ov1 ov2 clk rst_n cal done parix_channel

* ANTENNA
vantenna antenna ret 0
rantenna antenna rf {rant}

.save v(out) v(done) v(supply) i(vsupply)

.control
set num_threads=1
option noinit

* TOLERANCE
* As in benches/cal.sp: no carrier runs here, and the looser reltol halves the run.
option reltol=1e-3

* A failed operating point must stop the run, as in benches/cal.sp.
optran 1 1 1 0 10u 0
tran 5n $&tstop 0 50n

* ANALYSIS TIME
* It is printed in the log for the bench's CPU budget.
rusage time

.include measure/power.inc
.endc
.end

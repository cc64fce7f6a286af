Parix channel calibration: offset after the search, from a given starting offset

.include ../spice/parix_channel.sp
.include common/controls.inc

.param start_offset=0
.param rant=92

* TIMELINE
* cal rises at 0.6 us, the search starts on the third rising clock edge after
* it, at 1.75 us, and each of its six bits takes WAIT + 1 = 3 clocks
* (rtl/parix_sar.sv), so done rises at 10.75 us. The output with the half
* unit is read from 0.75 us after done, and the gain from a 1 mV step on the
* antenna.
.param tdone=10.75u
.param tread={tdone+0.75u}
.param tstep={tread+0.5u}
.param tstop={tstep+1.5u}

.csparam supply={vdd} start={start_offset} tdone={tdone} tread={tread} tstep={tstep} tstop={tstop}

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
option noinit

* TOLERANCE
* reltol 1e-3 here, against the configuration's 1e-4, halves the run. No
* carrier runs in this deck, and six runs at typical (both signs, two seeds,
* the two code-edge cases) kept their codes and moved the offset by under
* 0.05 uV (Design failures, "A calibration run stayed over its 60 s budget").
option reltol=1e-3

* A failed operating point must stop the run. ngspice would otherwise fall back
* to a transient from zero and leave the latches and the bias core undecided.
optran 1 1 1 0 10u 0
tran 5n $&tstop 0 50n

* ANALYSIS TIME
* It is printed in the log for the bench's CPU budget.
rusage time

.include measure/cal.inc
.endc
.end

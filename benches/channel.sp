Parix channel responsivity: start-up, calibration, then a keyed 200 MHz carrier at -30 dBm available

.include ../spice/parix_channel.sp
.include common/controls.inc
.include measure/keyed.inc

.param pavail=1u                       $ -30 dBm available from the antenna
.param rant=92
.param vpeak={sqrt(8*rant*pavail)}
.param fcarrier=200meg
.param tkey=11u khalf=2.5u tavg=0.2u   $ keying from 11 us, off half first; 40 carrier periods averaged
.param tfine=0.8u                      $ settling and averaging of the on window at fine steps

xchannel vdd 0 rf ret out ov0 ov1 ov2 clk rst_n cal done parix_channel

* ANTENNA
* The carrier is keyed by a 20 ns envelope, so fine steps are only taken while it is on.
vkey key 0 pulse(0 1 {tkey+khalf} 20n 20n {khalf-20n} {2*khalf})
bantenna antenna ret v={vpeak}*v(key)*sin(6.283185307*fcarrier*time)
rantenna antenna rf {rant}

* STEP IN THE ON WINDOW
* Corners every half nanosecond hold the step to a tenth of the carrier period
* while the on window settles and is averaged. Steps left to the error control
* read the rectified level 4.5% high on the detector alone, and a 1 ns step
* read the 2/0.26 um detector 13% low at fast and -40 C (Design failures, "The
* front-end bench's step misread a longer detector"). The window's last
* 0.6 us settle at fine steps (over 5 time constants of the readout at its
* slowest corner) before the last 0.2 us are averaged.
vtick tick 0 pulse(0 0 {tkey+2*khalf-tfine} 0.5n 0.5n 0.5n 2n {tfine/2n})

.save v(out) v(done) v(key)

* TIMELINE
* done rises at 10.75 us (benches/cal.sp), so the first off window starts
* 1.75 us after it, once the half unit has settled.
.tran 5n {tkey+3*khalf} 0 50n

.control
set num_threads=1
option noinit

* INTEGRATION
* Trapezoidal, not the configuration's Gear: at five steps a carrier period
* Gear's numerical damping read the response 0.5% low at typical and 2.0% low
* at fast, 125 C against the same run at 0.1 ns steps, and trapezoidal at
* 1 ns reads within 0.12% of it at both (Design failures, "The channel
* bench's integrator took 1.3% of the flatness").
option method=trap

* A failed operating point must stop the run, as in benches/cal.sp.
optran 1 1 1 0 10u 0

* The .tran line runs once, after this section. A run command here would
* simulate the whole channel a second time.
.endc
.end

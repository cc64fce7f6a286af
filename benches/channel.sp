Parix channel responsivity: start-up, calibration, then a keyed 200 MHz carrier at -30 dBm available

.include ../spice/parix_channel.sp
.include common/controls.inc
.include measure/keyed.inc

.param pavail=1u                       $ -30 dBm available from the antenna
.param rant=92
.param vpeak={sqrt(8*rant*pavail)}
.param fcarrier=200meg
.param tkey=42u khalf=2.5u tavg=1u     $ keying from 42 us, off half first

xchannel vdd 0 rf ret out ov0 ov1 ov2 clk rst_n cal done parix_channel

* ANTENNA
* The carrier is keyed by a 20 ns envelope, so fine steps are only taken while it is on.
vkey key 0 pulse(0 1 {tkey+khalf} 20n 20n {khalf-20n} {2*khalf})
bantenna antenna ret v={vpeak}*v(key)*sin(6.283185307*fcarrier*time)
rantenna antenna rf {rant}

.save v(out) v(done) v(key)
.tran 5n {tkey+5*khalf}

.control
set num_threads=1
run
.endc
.end

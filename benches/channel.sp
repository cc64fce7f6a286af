* Parix channel: start-up, calibration, then a keyed 200 MHz carrier at -30 dBm available

.include ../spice/parix_channel.sp
.include measure/keyed.inc

.param pavail=1u                       $ -30 dBm available from the antenna
.param rant=92
.param vpeak={sqrt(8*rant*pavail)}
.param fcarrier=200meg
.param tkey=42u khalf=2.5u tavg=1u     $ keying from 42 us, off half first

* CHANNEL
xchannel vdd 0 rf ret out ov0 ov1 ov2 clk rst_n cal done parix_channel
cload out 0 1p

* SUPPLY AND CONTROLS
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
vclock clock_source 0 pulse(0 {vdd} 2u 2n 2n 248n 500n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 5u 0 5.002u {vdd})
rreset reset_source rst_n 100
vcal cal_source 0 pwl(0 0 22u 0 22.002u {vdd})
rcal cal_source cal 100

* overdrive code 4
rov2 ov2 vdd 1k
rov1 ov1 0 1k
rov0 ov0 0 1k

* ANTENNA
* The carrier is keyed by a 20 ns envelope, so fine steps are only taken while it is on.
vkey key 0 pulse(0 1 {tkey+khalf} 20n 20n {khalf-20n} {2*khalf})
bantenna antenna ret v={vpeak}*v(key)*sin(6.283185307*fcarrier*time)
rantenna antenna rf {rant}

.save v(out) v(done) v(key)
.tran 5n {tkey+5*khalf}
.end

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

* AVERAGE AFTER THE SEARCH
* The clock keeps running, so the logic's clocked current is in the average.
meas tran done_level find v(done) at=42u
meas tran supply_ua avg i(vsupply) from=42u to=44u
let i_ua = -1e6*supply_ua
let p_mw = 1e-3*i_ua*v(supply)[length(time)-1]
print done_level i_ua p_mw
.endc
.end

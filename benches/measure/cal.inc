* CALIBRATION RESULT
* The includer runs the calibration transient with the search's code on
* xchannel.t5 to t0, the reference on xchannel.xafe.vcmp, the starting offset
* in start and the supply in supply, and steps the antenna by 1 mV at 44 us.
let half = supply/2

* CODE FOUND
meas tran level5 find v(xchannel.t5) at=43u
meas tran level4 find v(xchannel.t4) at=43u
meas tran level3 find v(xchannel.t3) at=43u
meas tran level2 find v(xchannel.t2) at=43u
meas tran level1 find v(xchannel.t1) at=43u
meas tran level0 find v(xchannel.t0) at=43u
let bit0 = level0 gt half
let code = 32*(level5 gt half) + 16*(level4 gt half) + 8*(level3 gt half) + 4*(level2 gt half) + 2*(level1 gt half) + bit0

* OUTPUT LEVELS
* The last bit's window holds the final code with bit 0 set, read before its strobe.
meas tran out_bit0 avg v(out) from=40.2u to=40.7u
meas tran out_cal avg v(out) from=43u to=44u
meas tran vcmp avg v(xchannel.xafe.vcmp) from=43u to=44u
meas tran out_step avg v(out) from=46u to=47u

* OFFSETS
* The gain comes from the 1 mV step, and the LSB from the last bit's window,
* which is half an LSB away from the final code with its half unit.
let gain = (out_step - out_cal)/1m
let lsb_mv = 1e3*(out_cal - out_bit0)/(gain*(0.5 - bit0))
let offset_mv = 1e3*(out_cal - vcmp)/gain
let offset_abs_mv = abs(offset_mv)
let offset_pre_mv = offset_mv + (code + 0.5 - 32)*lsb_mv - 1e3*start
let steps = length(time)
print code gain lsb_mv offset_mv offset_abs_mv offset_pre_mv steps

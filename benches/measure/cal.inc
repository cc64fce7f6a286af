* CALIBRATION RESULT
* The includer runs the calibration transient with the search's code on
* xchannel.t5 to t0 and the reference on xchannel.xafe.vcmp. It gives the
* starting offset in start and the supply in supply. Its timeline gives the
* rise of done in tdone, the start of the settled output's window in tread,
* the 1 mV antenna step, which ends that window, in tstep, and the end of the
* run in tstop. The stepped output is read in a window as long as the first
* one at the end of the run.
let half = supply/2

* CODE FOUND
meas tran done_level find v(done) at=$&tread
meas tran level5 find v(xchannel.t5) at=$&tread
meas tran level4 find v(xchannel.t4) at=$&tread
meas tran level3 find v(xchannel.t3) at=$&tread
meas tran level2 find v(xchannel.t2) at=$&tread
meas tran level1 find v(xchannel.t1) at=$&tread
meas tran level0 find v(xchannel.t0) at=$&tread
let bit0 = level0 gt half
let code = 32*(level5 gt half) + 16*(level4 gt half) + 8*(level3 gt half) + 4*(level2 gt half) + 2*(level1 gt half) + bit0

* OUTPUT LEVELS
* The last bit's window holds the final code with bit 0 set. It is read
* before its strobe, which rises a clock (0.5 us) before done.
let last_from = tdone - 0.9u
let last_to = tdone - 0.6u
let step_from = tstop - (tstep - tread)
meas tran out_bit0 avg v(out) from=$&last_from to=$&last_to
meas tran out_cal avg v(out) from=$&tread to=$&tstep
meas tran vcmp avg v(xchannel.xafe.vcmp) from=$&tread to=$&tstep
meas tran out_step avg v(out) from=$&step_from to=$&tstop
let gain = (out_step - out_cal)/1m
let steps = length(time)
print code gain done_level steps

* GAIN WINDOW
* R1 and R2 set a gain of 100, and 40 dB of loop gain holds it within 1%. An
* output clipped at a rail or stuck does not follow the step and reads far
* outside 90 to 110. No offset is given then, nor before done, because
* dividing by such a gain gives an absurd figure instead of a failed run.
if gain gt 90 & gain lt 110 & done_level gt half
  * OFFSETS
  * The LSB comes from the last bit's window, which is half an LSB away from
  * the final code with its half unit.
  let lsb_mv = 1e3*(out_cal - out_bit0)/(gain*(0.5 - bit0))
  let offset_mv = 1e3*(out_cal - vcmp)/gain
  let offset_abs_mv = abs(offset_mv)
  let offset_pre_mv = offset_mv + (code + 0.5 - 32)*lsb_mv - 1e3*start
  print lsb_mv offset_mv offset_abs_mv offset_pre_mv
else
  echo "no offset: gain $&gain (window 90 to 110), done $&done_level V at $&tread s, so the output is clipped or stuck or the search unfinished"
end

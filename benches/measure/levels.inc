* OUTPUT LEVELS
* The includer drives out from vantenna. A DC sweep of its level, with
* the loop closed at DC, finds the antenna levels that put out at 0.70 V
* (level_high) and at 0.25 V (level_low). The output rises with the antenna,
* so each level is the first rising crossing.
dc vantenna -9m 4m 0.2m
meas dc level_high when v(out)=0.70 rise=1
meas dc level_low when v(out)=0.25 rise=1
meas dc out_high_v find v(out) at=$&level_high
meas dc out_low_v find v(out) at=$&level_low
let level_high_mv = 1e3*level_high
let level_low_mv = 1e3*level_low
print level_high_mv level_low_mv

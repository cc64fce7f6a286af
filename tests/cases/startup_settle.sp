* Settling measure: the fast copy's vcmp settles 5 us after its 2 us ramp and the slow copy's amplifier current 12 us after its 1 ms ramp
vearly early 0 pwl(0 0 1u 1)
vnear near 0 pwl(0 0 1u 1.009)
vfast_late fast_late 0 pwl(0 0 7u 0 7.001u 1)
vslow_late slow_late 0 pwl(0 0 1.012m 0 1.01201m 1)

.control
tran 0.1u 1.05m 0 0.1u
set op_amp = 1
set op_gb = 1
set op_dac = 1
set op_leg = 1
set op_vg = 1
set op_ret = 1
set op_vcmp = 1
let fast_iamp = v(early)
let fast_igb = v(early)
let fast_idac = v(early)
let fast_leg = v(early)
let fast_vg = v(early)
let fast_ret = v(near)
let fast_vcmp = v(fast_late)
let slow_iamp = v(slow_late)
let slow_igb = v(early)
let slow_idac = v(early)
let slow_leg = v(early)
let slow_vg = v(early)
let slow_ret = v(near)
let slow_vcmp = v(early)
.include ../../benches/measure/startup.inc
.endc
.end

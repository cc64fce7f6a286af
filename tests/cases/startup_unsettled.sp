* Settling measure: the fast copy's amplifier current settles 7 us after its ramp, and the slow copy's vcmp, 1.1% off at the end, counts to the end of the run
vearly early 0 pwl(0 0 1u 1)
vfast_late fast_late 0 pwl(0 0 9u 0 9.001u 1)
voff off 0 pwl(0 0 1u 1.011)

.control
tran 0.1u 1.05m 0 0.1u
set op_amp = 1
set op_gb = 1
set op_dac = 1
set op_leg = 1
set op_vg = 1
set op_ret = 1
set op_vcmp = 1
let fast_iamp = v(fast_late)
let fast_igb = v(early)
let fast_idac = v(early)
let fast_leg = v(early)
let fast_vg = v(early)
let fast_ret = v(early)
let fast_vcmp = v(early)
let slow_iamp = v(early)
let slow_igb = v(early)
let slow_idac = v(early)
let slow_leg = v(early)
let slow_vg = v(early)
let slow_ret = v(early)
let slow_vcmp = v(off)
.include ../../benches/measure/startup.inc
.endc
.end

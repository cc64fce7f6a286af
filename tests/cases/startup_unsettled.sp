* Settling measure: vcmp, 1.1% off at the end of a 1 ms ramp run, counts to the end of the run
vearly early 0 pwl(0 0 1u 1)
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
let ramp_iamp = v(early)
let ramp_igb = v(early)
let ramp_idac = v(early)
let ramp_leg = v(early)
let ramp_vg = v(early)
let ramp_ret = v(early)
let ramp_vcmp = v(off)
set ramp_end = 1e-3
set run_end = 1.05e-3
set figure = settle_slow_us
.include ../../benches/measure/startup.inc
.endc
.end

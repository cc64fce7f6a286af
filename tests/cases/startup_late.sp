* Settling measure: the amplifier current settles 7 us after a 2 us ramp
vearly early 0 pwl(0 0 1u 1)
vlate late 0 pwl(0 0 9u 0 9.001u 1)

.control
tran 0.1u 62u 0 0.1u
set op_amp = 1
set op_gb = 1
set op_dac = 1
set op_leg = 1
set op_vg = 1
set op_ret = 1
set op_vcmp = 1
let ramp_iamp = v(late)
let ramp_igb = v(early)
let ramp_idac = v(early)
let ramp_leg = v(early)
let ramp_vg = v(early)
let ramp_ret = v(early)
let ramp_vcmp = v(early)
set ramp_end = 2e-6
set run_end = 62e-6
set figure = settle_us
.include ../../benches/measure/startup.inc
.endc
.end

* Operating point error: vcmp 12% low is the worst, ahead of the amplifier current 5% high
rdummy a 0 1

.control
op
let iamp_ua = 10.5
let igb_ua = 5
let idac_ua = 5
let iref_leg_ua = 5
let vov_mv = 200
let ret_mv = 20
let vcmp_v = 0.616
.include ../../benches/measure/startup_op.inc
.endc
.end

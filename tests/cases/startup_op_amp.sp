* Operating point error: the amplifier current 10% high is the worst
rdummy a 0 1

.control
op
let iamp_ua = 11
let igb_ua = 5
let idac_ua = 5.1
let iref_leg_ua = 4.95
let vov_mv = 196
let ret_mv = 20.2
let vcmp_v = 0.7
.include ../../benches/measure/startup_op.inc
.endc
.end

* Trim measure: both ends above zero, +2 and +25 mV, give a range of -2 mV
vantenna antenna 0 dc 0
vbalance balance 0 dc 0.4m
bout out 0 v = 0.7 - 20*(v(antenna) - v(balance))

.subckt reference gnd
vcmp vcmp gnd 0.7
.ends
xafe 0 reference

.control
dc vantenna -60m 60m 0.2m
alter vbalance dc=2m
dc vantenna -60m 60m 0.2m
alter vbalance dc=25m
dc vantenna -60m 60m 0.2m
.include ../../benches/measure/trim.inc
.endc
.end

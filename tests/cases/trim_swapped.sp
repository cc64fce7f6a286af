* Trim measure: codes 0 and 63 swapped, +11.6 and -12.4 mV give a range of 11.6 mV
vantenna antenna 0 dc 0
vbalance balance 0 dc 0.4m
bout out 0 v = 0.7 - 20*(v(antenna) - v(balance))

.subckt reference gnd
vcmp vcmp gnd 0.7
.ends
xafe 0 reference

.control
dc vantenna -60m 60m 0.2m
alter vbalance dc=11.6m
dc vantenna -60m 60m 0.2m
alter vbalance dc=-12.4m
dc vantenna -60m 60m 0.2m
.include ../../benches/measure/trim.inc
.endc
.end

* Trim measure: code 63 balances outside the sweep, so it must fail
vantenna antenna 0 dc 0
vbalance balance 0 dc 0.4m
bout out 0 v = 0.7 - 20*(v(antenna) - v(balance))

.subckt reference gnd
vcmp vcmp gnd 0.7
.ends
xafe 0 reference

.control
dc vantenna -60m 60m 0.2m
alter vbalance dc=-12m
dc vantenna -60m 60m 0.2m
alter vbalance dc=100m
dc vantenna -60m 60m 0.2m
.include ../../benches/measure/trim.inc
.endc
.end

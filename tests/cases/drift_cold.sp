* Drift measure: offsets of 0.1, -0.2 and 0.15 mV, so the cold point sets the drift at 0.3 mV
vout out 0 dc 0.71

.subckt reference gnd
vcmp vcmp gnd 0.7
.ends
xafe 0 reference

.control
op
alter vout dc=0.68
op
alter vout dc=0.715
op
.include ../../benches/measure/drift.inc
.endc
.end

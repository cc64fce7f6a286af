* Drift measure: offsets of 0.1, 0.05 and 0.45 mV, so the hot point sets the drift at 0.35 mV
vout out 0 dc 0.71

.subckt reference gnd
vcmp vcmp gnd 0.7
.ends
xafe 0 reference

.control
op
alter vout dc=0.705
op
alter vout dc=0.745
op
.include ../../benches/measure/drift.inc
.endc
.end

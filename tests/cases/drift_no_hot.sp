* Drift measure: the hot operating point is missing, so the measure must fail
vout out 0 dc 0.71

.subckt reference gnd
vcmp vcmp gnd 0.7
.ends
xafe 0 reference

.control
op
alter vout dc=0.68
op
.include ../../benches/measure/drift.inc
.endc
.end

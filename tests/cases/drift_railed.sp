* Drift measure: the output sits on its rail at all three points, so the measure must fail
vout out 0 dc 0.05

.subckt reference gnd
vcmp vcmp gnd 0.7
.ends
xafe 0 reference

.control
op
op
op
.include ../../benches/measure/drift.inc
.endc
.end

* Calibration measure with a gain of 150, outside the window: must give no offset
.csparam supply=1.2 start=3m tdone=10u tread=11u tstep=12u tstop=14u

.subckt reference gnd
vcmp vcmp gnd 0.7
.ends

.subckt search gnd
vt5 t5 gnd 1.2
vt4 t4 gnd 0
vt3 t3 gnd 1.2
vt2 t2 gnd 0
vt1 t1 gnd 0
vt0 t0 gnd 1.2
xafe gnd reference
.ends

xchannel 0 search
vout out 0 pwl(0 0.735 10u 0.735 10.01u 0.715 12u 0.715 12.01u 0.865)
vdone done 0 pwl(0 0 9.99u 0 10u 1.2)

.control
tran 10n 14u
.include ../../benches/measure/cal.inc
* The measure gives no offset here, so asking for one must fail.
let asked = offset_abs_mv + 0
.endc
.end

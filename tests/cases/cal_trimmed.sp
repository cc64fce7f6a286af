* Calibration measure: code 41, gain 100, LSB 0.4 mV, 0.15 mV left above vcmp
.csparam supply=1.2 start=3m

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
vout out 0 pwl(0 0.735 42u 0.735 42.01u 0.715 45u 0.715 45.01u 0.815)
vdone done 0 1.2

.control
tran 10n 47u
.include ../../benches/measure/cal.inc
.endc
.end

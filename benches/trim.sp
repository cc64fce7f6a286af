Parix trim range: antenna DC level that balances the comparator at codes 0, 32 and 63

.include ../spice/parix_channel.sp
.include common/static.inc

.csparam supply={vdd}

xafe vdd 0 rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q inn inn parix_afe

* ANTENNA
* The DC level reaches the amplifier through the detector channel, which
* carries no DC current, so it stands for an input offset.
vantenna antenna ret dc 0
rantenna antenna rf 92

* A point of the code-63 sweep far past its crossing takes more than the
* default 50 Newton iterations at slow_cold with the extracted amplifier;
* short of them it falls back to gmin and source stepping and a transient
* operating point, which stalled there.
.option itl2=200

.control
set num_threads=1
save v(out) v(xafe.vcmp)

* CODE 32
dc vantenna -60m 60m 0.2m

* CODE 0
alter vlevel5 dc=0
dc vantenna -60m 60m 0.2m

* CODE 63
alter vlevel5 dc=supply
alter vlevel4 dc=supply
alter vlevel3 dc=supply
alter vlevel2 dc=supply
alter vlevel1 dc=supply
alter vlevel0 dc=supply
dc vantenna -60m 60m 0.2m

.include measure/trim.inc
.endc
.end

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

.control
set num_threads=1
save v(out) v(xafe.vcmp)

* CODE 32
dc vantenna -60m 60m 0.2m
meas dc u32 when v(out)=v(xafe.vcmp)

* CODE 0
alter vlevel5 dc=0
dc vantenna -60m 60m 0.2m
meas dc u0 when v(out)=v(xafe.vcmp)

* CODE 63
alter vlevel5 dc=supply
alter vlevel4 dc=supply
alter vlevel3 dc=supply
alter vlevel2 dc=supply
alter vlevel1 dc=supply
alter vlevel0 dc=supply
dc vantenna -60m 60m 0.2m
meas dc u63 when v(out)=v(xafe.vcmp)

* RANGE
* The smaller reach of the two signs. With both ends on one side of zero it
* goes negative, so an off-centre DAC fails the row.
let u0_mv = 1e3*dc2.u0
let u32_mv = 1e3*dc1.u32
let u63_mv = 1e3*dc3.u63
let low_mv = u0_mv
let high_mv = u63_mv
if u63_mv lt u0_mv
  let low_mv = u63_mv
  let high_mv = u0_mv
end
let range_mv = -low_mv
if high_mv lt range_mv
  let range_mv = high_mv
end
print u0_mv u32_mv u63_mv range_mv
.endc
.end

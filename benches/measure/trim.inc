* BALANCE POINTS
* The includer has swept the antenna's DC level at codes 32, 0 and 63, in
* that order, into the plots dc1 to dc3.
setplot dc1
meas dc u32 when v(out)=v(xafe.vcmp)
setplot dc2
meas dc u0 when v(out)=v(xafe.vcmp)
setplot dc3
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

Parix channel noise at the antenna, code at mid-scale

.include ../spice/parix_channel.sp
.include common/static.inc

xafe vdd 0 rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q parix_afe

* ANTENNA
vantenna antenna ret dc 0 ac 1
rantenna antenna rf 92

.control
set num_threads=1

* GAIN
ac dec 20 1k 10meg
let gain = mag(v(out))
meas ac gain_100k find gain at=100k

* NOISE
* KLU must stay off, because it breaks the noise analysis. A save list would
* stop the noise run as well, so every node is kept.
noise v(out) vantenna dec 20 1k 10meg
setplot noise1

* 100 KHZ POINT
* meas does not work on a noise plot, so the point is picked from the grid.
let at100k = abs(frequency/100k - 1) lt 1e-6
if vecmax(at100k) gt 0
  let vn_nv = 1e9*vecmax(inoise_spectrum*at100k)
  let vout_nv = 1e9*vecmax(onoise_spectrum*at100k)
  let referral = vout_nv/(vn_nv*ac1.gain_100k)
  print ac1.gain_100k vout_nv vn_nv referral
else
  echo "Error: the noise sweep has no point at 100 kHz"
end
.endc
.end

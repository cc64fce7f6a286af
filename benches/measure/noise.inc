* INPUT NOISE AT 100 KHZ
* The includer drives out from vantenna. KLU must stay off, because it breaks
* the noise analysis, and a save list would stop the noise run as well.

* GAIN
ac dec 20 1k 10meg
let gain = mag(v(out))
meas ac gain_100k find gain at=100k

* NOISE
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

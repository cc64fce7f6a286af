* RECTIFIED LEVEL
* The carrier has zero mean, so the operating point is the dark level. The
* drain settles in about 40 ns. The last 40 carrier periods of 0.7 us are
* averaged, which reads the drain within 0.6% of its level after 1.2 us.
* Trapezoidal steps of 0.5 ns read the 2/0.26 um detector within 0.03% of
* 0.1 ns steps at fast and -40 C, where steps of 1 ns read it 13% low.
op
let det_dark = v(xafe.det)
set det_dark_value = $&det_dark

option method=trap
tran 0.5n 0.7u 0 0.5n
meas tran det_lit avg v(xafe.det) from=0.5u to=0.7u
let rect_uv = 1e6*($det_dark_value - det_lit)
print rect_uv

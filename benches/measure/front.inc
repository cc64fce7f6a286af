* RECTIFIED LEVEL
* The carrier has zero mean, so the operating point is the dark level. The
* drain settles in about 40 ns. The last 40 carrier periods of 0.7 us are
* averaged, which reads the drain within 0.6% of its level after 1.2 us, and
* trapezoidal steps of 1 ns read within 0.2% of Gear at 0.5 ns.
op
let det_dark = v(xafe.det)
set det_dark_value = $&det_dark

option method=trap
tran 1n 0.7u 0 1n
meas tran det_lit avg v(xafe.det) from=0.5u to=0.7u
let rect_uv = 1e6*($det_dark_value - det_lit)
print rect_uv

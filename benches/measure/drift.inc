* OFFSET DRIFT
* The includer has run three operating points with the code held, at the
* corner's temperature, at -40 C and at 125 C, in that order, into the plots
* op1 to op3. The offset is (out - vcmp)/100 at the amplifier input, in mV.
let offset_mv = 10*(op1.v(out) - op1.v(xafe.vcmp))
let offset_cold_mv = 10*(op2.v(out) - op2.v(xafe.vcmp))
let offset_hot_mv = 10*(op3.v(out) - op3.v(xafe.vcmp))

* LINEAR RANGE
* Beyond 2 mV the output has left its linear range, and a rail at all three
* points would read as no drift, so the figure is withheld.
let linear = (abs(offset_mv) lt 2) * (abs(offset_cold_mv) lt 2) * (abs(offset_hot_mv) lt 2)
if linear gt 0
  let cold_drift = abs(offset_cold_mv - offset_mv)
  let hot_drift = abs(offset_hot_mv - offset_mv)
  let drift_mv = cold_drift
  if hot_drift gt drift_mv
    let drift_mv = hot_drift
  end
  print offset_mv offset_cold_mv offset_hot_mv drift_mv
else
  print offset_mv offset_cold_mv offset_hot_mv
  echo "Error: the output is out of its linear range at one of the three points"
end

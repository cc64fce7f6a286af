* SETTLING
* The includer ramps the supply from a discharged state and gives the bias
* currents, gate bias and references as ramp_* vectors, their operating points
* in op_amp, op_gb, op_dac, op_leg, op_vg, op_ret and op_vcmp, the end of the
* ramp and of the run in ramp_end and run_end, and the figure's name in
* figure. A quantity is settled once it stays within 1 % of its operating
* point, and one still outside at the end counts to the end of the run.
let late = (abs(ramp_iamp/$op_amp - 1) gt 0.01)
let late = late + (abs(ramp_igb/$op_gb - 1) gt 0.01)
let late = late + (abs(ramp_idac/$op_dac - 1) gt 0.01)
let late = late + (abs(ramp_leg/$op_leg - 1) gt 0.01)
let late = late + (abs(ramp_vg/$op_vg - 1) gt 0.01)
let late = late + (abs(ramp_ret/$op_ret - 1) gt 0.01)
let late = late + (abs(ramp_vcmp/$op_vcmp - 1) gt 0.01)
let settle = 1e6*(vecmax(time*(late gt 0)) - $ramp_end)
if settle lt 0
  let settle = 0
end

* An aborted transient leaves a short record, and no figure is printed from it.
let finish = vecmax(time)
if finish gt 0.9999*$run_end
  let $figure = settle
  print $figure
end

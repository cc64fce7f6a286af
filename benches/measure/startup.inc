* SETTLING
* The includer ramps one copy in 2 us and the other in 1 ms, from a discharged
* state, and gives each copy's bias currents, gate bias and references as
* fast_* and slow_* vectors, with their operating points in op_amp, op_gb,
* op_dac, op_leg, op_vg, op_ret and op_vcmp. A quantity is settled once it
* stays within 1 % of its operating point, and one still outside at the end
* counts to the end of the run.
let late_fast = (abs(fast_iamp/$op_amp - 1) gt 0.01)
let late_fast = late_fast + (abs(fast_igb/$op_gb - 1) gt 0.01)
let late_fast = late_fast + (abs(fast_idac/$op_dac - 1) gt 0.01)
let late_fast = late_fast + (abs(fast_leg/$op_leg - 1) gt 0.01)
let late_fast = late_fast + (abs(fast_vg/$op_vg - 1) gt 0.01)
let late_fast = late_fast + (abs(fast_ret/$op_ret - 1) gt 0.01)
let late_fast = late_fast + (abs(fast_vcmp/$op_vcmp - 1) gt 0.01)
let late_slow = (abs(slow_iamp/$op_amp - 1) gt 0.01)
let late_slow = late_slow + (abs(slow_igb/$op_gb - 1) gt 0.01)
let late_slow = late_slow + (abs(slow_idac/$op_dac - 1) gt 0.01)
let late_slow = late_slow + (abs(slow_leg/$op_leg - 1) gt 0.01)
let late_slow = late_slow + (abs(slow_vg/$op_vg - 1) gt 0.01)
let late_slow = late_slow + (abs(slow_ret/$op_ret - 1) gt 0.01)
let late_slow = late_slow + (abs(slow_vcmp/$op_vcmp - 1) gt 0.01)
let settle_us = 1e6*(vecmax(time*(late_fast gt 0)) - 2u)
let settle_slow_us = 1e6*(vecmax(time*(late_slow gt 0)) - 1m)
if settle_us lt 0
  let settle_us = 0
end
if settle_slow_us lt 0
  let settle_slow_us = 0
end

* An aborted transient leaves a short record, and no figure is printed from it.
let finish = vecmax(time)
if finish gt 1.0499e-3
  print settle_us settle_slow_us
end

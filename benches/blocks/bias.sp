Parix bias currents, flat I*R over temperature and start-up

* SUPPLY
vdd vdd 0 pwl(0 0 1m {vdd})
vfast vddf 0 pwl(0 0 2u {vdd})
vss vss 0 0

* DUT ON THE SLOW RAMP
xdut vdd vss iamp igb idac iref iptat pg pg parix_bias
vmamp vdd damp 0
vmgb vdd dgb 0
vmdac vdd ddac 0
vmref vdd dref 0
vmpt dpt vss 0

* RECEIVING DIODES
* Each output drives the diode of the block that it feeds, a PMOS for the
* sinking outputs and the gate bias's NMOS for the sourcing iptat.
xlamp iamp iamp damp damp sg13_lv_pmos w=40u l=4u ng=4
xlgb igb igb dgb dgb sg13_lv_pmos w=8u l=4u
xldac idac idac ddac ddac sg13_lv_pmos w=24u l=16u
xlref1 iref iref dref dref sg13_lv_pmos w=8u l=4u
xlref2 iref iref dref dref sg13_lv_pmos w=8u l=4u
xlpt iptat iptat dpt vss sg13_lv_nmos w=4u l=8u

* DUT ON THE FAST RAMP
xfast vddf vss famp fgb fdac fref fpt fpg fpg parix_bias
vfamp vddf ffamp 0
vfgb vddf ffgb 0
vfdac vddf ffdac 0
vfref vddf ffref 0
vfpt ffpt vss 0
xfamp famp famp ffamp ffamp sg13_lv_pmos w=40u l=4u ng=4
xfgb fgb fgb ffgb ffgb sg13_lv_pmos w=8u l=4u
xfdac fdac fdac ffdac ffdac sg13_lv_pmos w=24u l=16u
xfref1 fref fref ffref ffref sg13_lv_pmos w=8u l=4u
xfref2 fref fref ffref ffref sg13_lv_pmos w=8u l=4u
xfpt fpt fpt ffpt vss sg13_lv_nmos w=4u l=8u

* UNIT RESISTOR
vunit runit 0 0.1
xunit runit 0 0 rppd w=1e-6 l=7.5e-6 b=0 m=1

.control
set num_threads=1
save i(vmamp) i(vmgb) i(vmdac) i(vmref) i(vmpt) i(vfamp) i(vfgb) i(vfdac) i(vfref) i(vfpt) i(vfast) i(vunit)

* START-UP FROM DISCHARGED
* The operating point is taken from the end of the transient, 1 ms after the fast
* ramp, because op lands on the dead state at ss and -40 C.
tran 0.1u 1.05m 0 0.2u uic
meas tran end_amp find i(vfamp) at=1.05m
meas tran end_gb find i(vfgb) at=1.05m
meas tran end_dac find i(vfdac) at=1.05m
meas tran end_ref find i(vfref) at=1.05m
meas tran end_pt find i(vfpt) at=1.05m
meas tran end_supply find i(vfast) at=1.05m
meas tran end_unit find i(vunit) at=1.05m
set op_amp = $&end_amp
set op_gb = $&end_gb
set op_dac = $&end_dac
set op_ref = $&end_ref
set op_pt = $&end_pt

* A current is settled once it stays within 1 % of its final value.
let late_slow = (abs(i(vmamp)/$op_amp - 1) gt 0.01) + (abs(i(vmgb)/$op_gb - 1) gt 0.01)
let late_slow = late_slow + (abs(i(vmdac)/$op_dac - 1) gt 0.01) + (abs(i(vmref)/$op_ref - 1) gt 0.01)
let late_slow = late_slow + (abs(i(vmpt)/$op_pt - 1) gt 0.01)
let late_fast = (abs(i(vfamp)/$op_amp - 1) gt 0.01) + (abs(i(vfgb)/$op_gb - 1) gt 0.01)
let late_fast = late_fast + (abs(i(vfdac)/$op_dac - 1) gt 0.01) + (abs(i(vfref)/$op_ref - 1) gt 0.01)
let late_fast = late_fast + (abs(i(vfpt)/$op_pt - 1) gt 0.01)
let slow_last = vecmax(time*(late_slow gt 0))
let fast_last = vecmax(time*(late_fast gt 0))
let settle_slow_us = 1e6*(slow_last - 1m)
let settle_us = 1e6*(fast_last - 2u)
if settle_slow_us < 0
  let settle_slow_us = 0
end
if settle_us < 0
  let settle_us = 0
end
print settle_slow_us settle_us

* CURRENTS AT THE CORNER
let iamp_ua = 1e6*end_amp
let igb_ua = 1e6*end_gb
let idac_ua = 1e6*end_dac
let iref_ua = 1e6*end_ref
let iptat_ua = 1e6*end_pt
let supply_ua = -1e6*end_supply - iamp_ua - igb_ua - idac_ua - iref_ua - iptat_ua
let ir_mv = -100*end_dac/end_unit
print iamp_ua igb_ua idac_ua iref_ua iptat_ua supply_ua ir_mv

* The design currents are 10, 5, 5 and 10 uA, so a dead or half-started loop shows here.
let op_worst_pct = 100*abs(iamp_ua/10 - 1)
if 100*abs(igb_ua/5 - 1) > op_worst_pct
  let op_worst_pct = 100*abs(igb_ua/5 - 1)
end
if 100*abs(idac_ua/5 - 1) > op_worst_pct
  let op_worst_pct = 100*abs(idac_ua/5 - 1)
end
if 100*abs(iref_ua/10 - 1) > op_worst_pct
  let op_worst_pct = 100*abs(iref_ua/10 - 1)
end
print op_worst_pct

* FLAT I*R OVER TEMPERATURE
* The temperature is moved inside the run, so every point shares the corner's
* models. Each point is again a start-up transient, for the same reason as above.
* idac carries the flat law. igb adds a PTAT share on purpose, so its law is
* printed beside it and judged by the overdrive of the gate bias bench.
option temp=27
tran 0.1u 50u 0 0.2u uic
meas tran dac_27 find i(vfdac) at=50u
meas tran gb_27 find i(vfgb) at=50u
meas tran unit_27 find i(vunit) at=50u
let ratio = dac_27/unit_27
set ir_27 = $&ratio
let ratio = gb_27/unit_27
set gb_ir_27 = $&ratio
option temp=-40
tran 0.1u 50u 0 0.2u uic
meas tran dac_cold find i(vfdac) at=50u
meas tran gb_cold find i(vfgb) at=50u
meas tran unit_cold find i(vunit) at=50u
let ratio = dac_cold/unit_cold
set ir_cold = $&ratio
let ratio = gb_cold/unit_cold
set gb_ir_cold = $&ratio
option temp=125
tran 0.1u 50u 0 0.2u uic
meas tran dac_hot find i(vfdac) at=50u
meas tran gb_hot find i(vfgb) at=50u
meas tran unit_hot find i(vunit) at=50u
let ratio = dac_hot/unit_hot
set ir_hot = $&ratio
let ratio = gb_hot/unit_hot
set gb_ir_hot = $&ratio
let cold_pct = 100*($ir_cold/$ir_27 - 1)
let hot_pct = 100*($ir_hot/$ir_27 - 1)
let ir_flat_pct = abs(cold_pct)
if abs(hot_pct) > ir_flat_pct
  let ir_flat_pct = abs(hot_pct)
end
let gb_cold_pct = 100*($gb_ir_cold/$gb_ir_27 - 1)
let gb_hot_pct = 100*($gb_ir_hot/$gb_ir_27 - 1)
print cold_pct hot_pct ir_flat_pct gb_cold_pct gb_hot_pct
.endc
.end

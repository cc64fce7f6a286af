Parix bias currents, flat I*R over temperature and start-up

* SUPPLY
* The DC value gives the operating point, and the ramps apply to the transient only.
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vfast vddf 0 dc {vdd} pwl(0 0 2u {vdd})
vss vss 0 0

* DUT ON THE SLOW RAMP
xdut vdd vss iamp igb idac iref parix_bias
vmamp vdd damp 0
vmgb vdd dgb 0
vmdac vdd ddac 0
vmref vdd dref 0

* RECEIVING DIODES
* Each output drives the diode PMOS of the block that it feeds.
xlamp damp iamp damp damp sg13_lv_pmos w=40u l=4u ng=4
xlgb igb igb dgb dgb sg13_lv_pmos w=8u l=4u
xldac idac idac ddac ddac sg13_lv_pmos w=24u l=16u
xlref1 iref iref dref dref sg13_lv_pmos w=8u l=4u
xlref2 iref iref dref dref sg13_lv_pmos w=8u l=4u

* DUT ON THE FAST RAMP
xfast vddf vss famp fgb fdac fref parix_bias
vfamp vddf ffamp 0
vfgb vddf ffgb 0
vfdac vddf ffdac 0
vfref vddf ffref 0
xfamp famp famp ffamp ffamp sg13_lv_pmos w=40u l=4u ng=4
xfgb fgb fgb ffgb ffgb sg13_lv_pmos w=8u l=4u
xfdac fdac fdac ffdac ffdac sg13_lv_pmos w=24u l=16u
xfref1 fref fref ffref ffref sg13_lv_pmos w=8u l=4u
xfref2 fref fref ffref ffref sg13_lv_pmos w=8u l=4u

* UNIT RESISTOR
vunit runit 0 0.1
xunit runit 0 0 rppd w=1e-6 l=7.5e-6 b=0 m=1

.control
set num_threads=1
save i(vmamp) i(vmgb) i(vmdac) i(vmref) i(vfamp) i(vfgb) i(vfdac) i(vfref) i(vunit) i(vdd)

* CURRENTS AT THE CORNER
op
let iamp_ua = 1e6*i(vmamp)
let igb_ua = 1e6*i(vmgb)
let idac_ua = 1e6*i(vmdac)
let iref_ua = 1e6*i(vmref)
let supply_ua = -1e6*i(vdd) - iamp_ua - igb_ua - idac_ua - iref_ua
let ir_mv = -100*i(vmgb)/i(vunit)
print iamp_ua igb_ua idac_ua iref_ua supply_ua ir_mv
foreach name vmamp vmgb vmdac vmref vfamp vfgb vfdac vfref
  let value = i($name)
  set op_$name = $&value
end

* FLAT I*R OVER TEMPERATURE
* The temperature is moved inside the run, so every point shares the corner's models.
option temp=27
op
let ir27 = i(vmgb)/i(vunit)
set ir_27 = $&ir27
option temp=-40
op
let ircold = i(vmgb)/i(vunit)
set ir_cold = $&ircold
option temp=125
op
let irhot = i(vmgb)/i(vunit)
set ir_hot = $&irhot
let cold_pct = 100*($ir_cold/$ir_27 - 1)
let hot_pct = 100*($ir_hot/$ir_27 - 1)
let ir_flat_pct = abs(cold_pct)
if abs(hot_pct) > ir_flat_pct
  let ir_flat_pct = abs(hot_pct)
end
print cold_pct hot_pct ir_flat_pct

* START-UP
* Every node starts at zero, and a current is settled once it stays within 1 % of its operating point.
reset
tran 0.1u 1.05m 0 0.2u uic
let late_slow = 0*time
foreach name vmamp vmgb vmdac vmref
  let late_slow = late_slow + (abs(i($name)/$op_$name - 1) gt 0.01)
end
let late_fast = 0*time
foreach name vfamp vfgb vfdac vfref
  let late_fast = late_fast + (abs(i($name)/$op_$name - 1) gt 0.01)
end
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
.endc
.end

Parix channel start-up: bias currents, gate bias and references after a fast and a slow supply ramp

.include ../spice/parix_channel.sp

* CHANNEL WITH STATIC CONTROLS
* Code 32 with the half unit on and the strobe low, as the search logic would hold them.
* The buffer inputs are tied to the ramped supply, so the levels follow it like logic outputs.
.subckt startup_channel supply
xafe supply 0 rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q inn inn parix_afe
xbt5 t5 supply supply 0 sg13g2_buf_1
xbt4 t4 0 supply 0 sg13g2_buf_1
xbt3 t3 0 supply 0 sg13g2_buf_1
xbt2 t2 0 supply 0 sg13g2_buf_1
xbt1 t1 0 supply 0 sg13g2_buf_1
xbt0 t0 0 supply 0 sg13g2_buf_1
xbhalf half supply supply 0 sg13g2_buf_1
xbstrobe strobe 0 supply 0 sg13g2_buf_1
rov2 ov2 supply 1k
rov1 ov1 0 1k
rov0 ov0 0 1k
rantenna rf ret 92
cload out 0 1p
.ends

* SUPPLIES
* The DC values apply to the operating point only, and the ramps to the transient.
vfast fast 0 dc {vdd} pwl(0 0 2u {vdd})
vslow slow 0 dc 0 pwl(0 0 1m {vdd})
.csparam supply={vdd}

xfast fast startup_channel
xslow slow startup_channel

.save v(xfast.xafe.vg) v(xslow.xafe.vg) v(xfast.rf)
+ v(xfast.ret) v(xslow.ret) v(xfast.xafe.vcmp) v(xslow.xafe.vcmp)
+ @n.xfast.xafe.xbias.xmnamp0.nsg13_lv_nmos[ids] @n.xfast.xafe.xbias.xmnamp1.nsg13_lv_nmos[ids]
+ @n.xfast.xafe.xbias.xmnamp2.nsg13_lv_nmos[ids] @n.xfast.xafe.xbias.xmnamp3.nsg13_lv_nmos[ids]
+ @n.xslow.xafe.xbias.xmnamp0.nsg13_lv_nmos[ids] @n.xslow.xafe.xbias.xmnamp1.nsg13_lv_nmos[ids]
+ @n.xslow.xafe.xbias.xmnamp2.nsg13_lv_nmos[ids] @n.xslow.xafe.xbias.xmnamp3.nsg13_lv_nmos[ids]
+ @n.xfast.xafe.xbias.xmngbc.nsg13_lv_nmos[ids] @n.xslow.xafe.xbias.xmngbc.nsg13_lv_nmos[ids]
+ @n.xfast.xafe.xbias.xmndac.nsg13_lv_nmos[ids] @n.xslow.xafe.xbias.xmndac.nsg13_lv_nmos[ids]
+ @n.xfast.xafe.xbias.xmnd.nsg13_lv_nmos[ids] @n.xslow.xafe.xbias.xmnd.nsg13_lv_nmos[ids]

.control
set num_threads=1

* OPERATING POINT
* Newton fails at some corners, and ngspice then falls back to a transient operating point
* that can land in the dead state or fail. The slow copy is unpowered for the first try,
* and both copies are powered for a second one when the fast copy is not alive. A failed
* let keeps the old value, so a missing vector leaves alive at zero. Both copies are
* identical, so the fast copy gives the band for both.
op
let alive = 0
let alive = @n.xfast.xafe.xbias.xmnamp0.nsg13_lv_nmos[ids] gt 0.25e-6
if alive eq 0
  alter vslow dc = $&supply
  op
end

* The amplifier current is read in the four iamp units of the bias block, and igb in
* the cascode of its composite output. The iref pair copies the xmnd leg.
let iamp = @n.xfast.xafe.xbias.xmnamp0.nsg13_lv_nmos[ids] + @n.xfast.xafe.xbias.xmnamp1.nsg13_lv_nmos[ids]
let iamp = iamp + @n.xfast.xafe.xbias.xmnamp2.nsg13_lv_nmos[ids] + @n.xfast.xafe.xbias.xmnamp3.nsg13_lv_nmos[ids]
let iamp_ua = 1e6*iamp
let igb_ua = 1e6*@n.xfast.xafe.xbias.xmngbc.nsg13_lv_nmos[ids]
let idac_ua = 1e6*@n.xfast.xafe.xbias.xmndac.nsg13_lv_nmos[ids]
let iref_leg_ua = 1e6*@n.xfast.xafe.xbias.xmnd.nsg13_lv_nmos[ids]
let vth = @n.xfast.xafe.xdet.xmd.nsg13_lv_nmos[vth]
let vov_mv = 1000*(v(xfast.xafe.vg) - v(xfast.rf) - vth)
let ret_mv = 1000*v(xfast.ret)
let vcmp_v = v(xfast.xafe.vcmp)
print iamp_ua igb_ua idac_ua iref_leg_ua vth vov_mv ret_mv vcmp_v

.include measure/startup_op.inc

set op_amp = $&iamp
let op_gb = @n.xfast.xafe.xbias.xmngbc.nsg13_lv_nmos[ids]
let op_dac = @n.xfast.xafe.xbias.xmndac.nsg13_lv_nmos[ids]
let op_leg = @n.xfast.xafe.xbias.xmnd.nsg13_lv_nmos[ids]
let op_vg = v(xfast.xafe.vg)
let op_ret = v(xfast.ret)
let op_vcmp = v(xfast.xafe.vcmp)
set op_gb = $&op_gb
set op_dac = $&op_dac
set op_leg = $&op_leg
set op_vg = $&op_vg
set op_ret = $&op_ret
set op_vcmp = $&op_vcmp

* START-UP
* Every node starts at zero. A 0.5 us step stops at slow_cold near 0.89 ms with a vanishing step in the slow copy's
* npn13G2, so the step is held to 0.2 us.
tran 0.2u 1.05m 0 0.2u uic
let fast_iamp = @n.xfast.xafe.xbias.xmnamp0.nsg13_lv_nmos[ids] + @n.xfast.xafe.xbias.xmnamp1.nsg13_lv_nmos[ids]
let fast_iamp = fast_iamp + @n.xfast.xafe.xbias.xmnamp2.nsg13_lv_nmos[ids] + @n.xfast.xafe.xbias.xmnamp3.nsg13_lv_nmos[ids]
let fast_igb = @n.xfast.xafe.xbias.xmngbc.nsg13_lv_nmos[ids]
let fast_idac = @n.xfast.xafe.xbias.xmndac.nsg13_lv_nmos[ids]
let fast_leg = @n.xfast.xafe.xbias.xmnd.nsg13_lv_nmos[ids]
let fast_vg = v(xfast.xafe.vg)
let fast_ret = v(xfast.ret)
let fast_vcmp = v(xfast.xafe.vcmp)
let slow_iamp = @n.xslow.xafe.xbias.xmnamp0.nsg13_lv_nmos[ids] + @n.xslow.xafe.xbias.xmnamp1.nsg13_lv_nmos[ids]
let slow_iamp = slow_iamp + @n.xslow.xafe.xbias.xmnamp2.nsg13_lv_nmos[ids] + @n.xslow.xafe.xbias.xmnamp3.nsg13_lv_nmos[ids]
let slow_igb = @n.xslow.xafe.xbias.xmngbc.nsg13_lv_nmos[ids]
let slow_idac = @n.xslow.xafe.xbias.xmndac.nsg13_lv_nmos[ids]
let slow_leg = @n.xslow.xafe.xbias.xmnd.nsg13_lv_nmos[ids]
let slow_vg = v(xslow.xafe.vg)
let slow_ret = v(xslow.ret)
let slow_vcmp = v(xslow.xafe.vcmp)

.include measure/startup.inc
.endc
.end

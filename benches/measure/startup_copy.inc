* SETTLED COPY
* The amplifier current is read in the four iamp units of the bias block, and igb in
* the cascode of its composite output. The iref pair copies the xmnd leg.
let iamp = @n.xcopy.xafe.xbias.xmnamp0.nsg13_lv_nmos[ids] + @n.xcopy.xafe.xbias.xmnamp1.nsg13_lv_nmos[ids]
let iamp = iamp + @n.xcopy.xafe.xbias.xmnamp2.nsg13_lv_nmos[ids] + @n.xcopy.xafe.xbias.xmnamp3.nsg13_lv_nmos[ids]
let iamp_ua = 1e6*iamp
let igb_ua = 1e6*@n.xcopy.xafe.xbias.xmngbc.nsg13_lv_nmos[ids]
let idac_ua = 1e6*@n.xcopy.xafe.xbias.xmndac.nsg13_lv_nmos[ids]
let iref_leg_ua = 1e6*@n.xcopy.xafe.xbias.xmnd.nsg13_lv_nmos[ids]
let vth = @n.xcopy.xafe.xdet.xmd.nsg13_lv_nmos[vth]
let vov_mv = 1000*(v(xcopy.xafe.vg) - v(xcopy.rf) - vth)
let ret_mv = 1000*v(xcopy.ret)
let vcmp_v = v(xcopy.xafe.vcmp)
print iamp_ua igb_ua idac_ua iref_leg_ua vth vov_mv ret_mv vcmp_v

set op_amp = $&iamp
let op_gb = @n.xcopy.xafe.xbias.xmngbc.nsg13_lv_nmos[ids]
let op_dac = @n.xcopy.xafe.xbias.xmndac.nsg13_lv_nmos[ids]
let op_leg = @n.xcopy.xafe.xbias.xmnd.nsg13_lv_nmos[ids]
let op_vg = v(xcopy.xafe.vg)
let op_ret = v(xcopy.ret)
let op_vcmp = v(xcopy.xafe.vcmp)
set op_gb = $&op_gb
set op_dac = $&op_dac
set op_leg = $&op_leg
set op_vg = $&op_vg
set op_ret = $&op_ret
set op_vcmp = $&op_vcmp

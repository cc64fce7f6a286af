* RAMPED COPY
let ramp_iamp = @n.xcopy.xafe.xbias.xmnamp0.nsg13_lv_nmos[ids] + @n.xcopy.xafe.xbias.xmnamp1.nsg13_lv_nmos[ids]
let ramp_iamp = ramp_iamp + @n.xcopy.xafe.xbias.xmnamp2.nsg13_lv_nmos[ids] + @n.xcopy.xafe.xbias.xmnamp3.nsg13_lv_nmos[ids]
let ramp_igb = @n.xcopy.xafe.xbias.xmngbc.nsg13_lv_nmos[ids]
let ramp_idac = @n.xcopy.xafe.xbias.xmndac.nsg13_lv_nmos[ids]
let ramp_leg = @n.xcopy.xafe.xbias.xmnd.nsg13_lv_nmos[ids]
let ramp_vg = v(xcopy.xafe.vg)
let ramp_ret = v(xcopy.ret)
let ramp_vcmp = v(xcopy.xafe.vcmp)

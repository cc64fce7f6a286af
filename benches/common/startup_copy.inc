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

* The DC value of the supply applies to the operating point only, and its ramp to the transient.
xcopy ramped startup_channel

.save v(xcopy.xafe.vg) v(xcopy.rf) v(xcopy.ret) v(xcopy.xafe.vcmp)
+ @n.xcopy.xafe.xbias.xmnamp0.nsg13_lv_nmos[ids] @n.xcopy.xafe.xbias.xmnamp1.nsg13_lv_nmos[ids]
+ @n.xcopy.xafe.xbias.xmnamp2.nsg13_lv_nmos[ids] @n.xcopy.xafe.xbias.xmnamp3.nsg13_lv_nmos[ids]
+ @n.xcopy.xafe.xbias.xmngbc.nsg13_lv_nmos[ids] @n.xcopy.xafe.xbias.xmndac.nsg13_lv_nmos[ids]
+ @n.xcopy.xafe.xbias.xmnd.nsg13_lv_nmos[ids]

* BIAS OPERATING POINT
* The seeds of benches/common/static.inc, which keep the operating point off
* the bias core's second solution at zero current. The transient starts from
* zero and does not read them.
.nodeset v(xcopy.xafe.xbias.ng)=0.38
.nodeset v(xcopy.xafe.xbias.nd)=0.48
.nodeset v(xcopy.xafe.xbias.a)=0.77
.nodeset v(xcopy.xafe.xbias.b)=0.77
.nodeset v(xcopy.xafe.xbias.e2)=0.72
.nodeset v(xcopy.xafe.xbias.tail)=0.42

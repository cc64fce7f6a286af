* SUPPLY
vdd vdd 0 {vdd}

* OVERDRIVE CODE 4
rov2 ov2 vdd 1k
rov1 ov1 0 1k
rov0 ov0 0 1k

* CODE PINS
* Static levels reach the channel through the kit buffers that the search
* logic drives it with. The code starts at mid-scale with half set.
vlevel5 level5 0 {vdd}
vlevel4 level4 0 0
vlevel3 level3 0 0
vlevel2 level2 0 0
vlevel1 level1 0 0
vlevel0 level0 0 0
vlevelhalf levelhalf 0 {vdd}
vlevelstrobe levelstrobe 0 0
xbt5 t5 level5 vdd 0 sg13g2_buf_1
xbt4 t4 level4 vdd 0 sg13g2_buf_1
xbt3 t3 level3 vdd 0 sg13g2_buf_1
xbt2 t2 level2 vdd 0 sg13g2_buf_1
xbt1 t1 level1 vdd 0 sg13g2_buf_1
xbt0 t0 level0 vdd 0 sg13g2_buf_1
xbhalf half levelhalf vdd 0 sg13g2_buf_1
xbstrobe strobe levelstrobe vdd 0 sg13g2_buf_1

* OUTPUT LOAD
cload out 0 1p

* BIAS OPERATING POINT
* At ss and -40 C the operating point search stalls on the bias block's
* bipolar core, which has a second solution at zero current. These values,
* from a slow_cold run, only seed the search. Only nodes referred to ground
* are seeded, since PMOS gate seeds off by the supply step stall it at fast.
.nodeset v(xafe.xbias.ng)=0.38
.nodeset v(xafe.xbias.nd)=0.48
.nodeset v(xafe.xbias.a)=0.77
.nodeset v(xafe.xbias.b)=0.77
.nodeset v(xafe.xbias.e2)=0.72
.nodeset v(xafe.xbias.tail)=0.42

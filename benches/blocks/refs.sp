Parix references from the bias block, loaded by the gate bias and the detector

* SUPPLY
vdd vdd 0 {vdd} ac 1
vss vss 0 0

* BIAS
xbias vdd vss iamp igb idac iref iptat pg pg parix_bias
vamp vdd iamp 0
vdac vdd idac 0

* GATE BIAS AND DETECTOR
* The gate bias replica returns the flat share of igb into ret, so it is part of the load.
xgbias vdd vss igb ret vss vss vdd vg iptat parix_gbias
rant rf ret 92
rin out ret 1meg
xdet rf vg out vss parix_det

vsupply vdd vddrefs 0
xdut vddrefs vss iref ret vcmp parix_refs

.control
set num_threads=1

op
let ret_mv = 1000*v(ret)
let vcmp_v = v(vcmp)
let current_ua = 1e6*i(vsupply)
print ret_mv vcmp_v current_ua

noise v(ret) vdd lin 1 100k 100k
setplot noise1
let ret_nv_rthz = 1e9*onoise_spectrum
print ret_nv_rthz
.endc
.end

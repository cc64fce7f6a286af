Parix gate bias on the real bias, references and detector

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS AND RETURN
xbias vdd vss iamp igb idac iref iptat pg pg parix_bias
vamp vdd iamp 0
vdac vdd idac 0
xrefs vdd vss iref ret vcmp parix_refs

* CODE
* Code bits come from logic buffers, stood in for by 1 k.
vcode0 c0 vss 0
vcode1 c1 vss 0
vcode2 c2 vss {vdd}
rcode0 c0 ov0 1k
rcode1 c1 ov1 1k
rcode2 c2 ov2 1k

xdut vdd vss igb ret ov0 ov1 ov2 vg iptat parix_gbias

* DETECTOR
rant rf ret 92
rin out ret 1meg
xdet rf vg out vss parix_det
.csparam supply={vdd}

.control
set num_threads=1

* Vov is taken against the PSP threshold of the detector itself, at its own zero VDS.
op
let vth = @n.xdet.xmd.nsg13_lv_nmos[vth]
let vov_mv = 1000*(v(vg) - v(ret) - vth)
let ret_mv = 1000*v(ret)
print vov_mv vth ret_mv

alter vcode2 dc=0
op
let vth = @n.xdet.xmd.nsg13_lv_nmos[vth]
let vov0_mv = 1000*(v(vg) - v(ret) - vth)
print vov0_mv

alter vcode0 dc=$&supply
alter vcode1 dc=$&supply
alter vcode2 dc=$&supply
op
let vth = @n.xdet.xmd.nsg13_lv_nmos[vth]
let vov7_mv = 1000*(v(vg) - v(ret) - vth)
let headroom_mv = 1000*(v(vdd) - v(vg))
print vov7_mv headroom_mv
.endc
.end

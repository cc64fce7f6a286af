Parix detector at 200 MHz from the antenna source

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* RETURN
vret ret vss 20m

* ANTENNA
* 27.13 mV peak from 92 ohm is -30 dBm available.
.param carrier=27.13m
vant ant ret dc 0 ac 1 sin(0 {carrier} 200meg 0 0 0)
rant ant rf 92

* GATE
* The gate source is moved to ret + vth + 0.2 V once the threshold has been read.
vgate gsrc vss 0.7
rgate gsrc vg 100k

* AMPLIFIER INPUT
* One 400u/4u input device has a gate capacitance near 13 pF, and the tail follows
* about half of a signal on inp alone.
rin out ret 1meg
xcin out vss cparasitic c=6.5p

xdut rf vg out vss parix_det

* CHANNEL RESISTANCE
vrac rch ret dc 0 ac 1
vrdrain rdrain ret 0
xrch rch vg rdrain vss parix_det

.control
set num_threads=1

op
let vth = @n.xdut.xmd.nsg13_lv_nmos[vth]
let vgset = 0.02 + vth + 0.2
alter vgate dc = vgset
op
let vth = @n.xdut.xmd.nsg13_lv_nmos[vth]
let vov_mv = 1000*(v(vg) - v(rf) - vth)
let out_dc = v(out)
set out_dc_value = $&out_dc
print vth vov_mv

ac lin 1 10k 10k
let rch_kohm = 1e-3/real(i(vrdrain))
print rch_kohm

ac lin 1 200meg 200meg
let carrier_ratio = abs(v(out))/abs(v(rf))
print carrier_ratio

tran 50p 700n 0 50p
meas tran out_on avg v(out) from=500n to=700n
let step_mv = 1000*($out_dc_value - out_on)
print step_mv
.endc
.end

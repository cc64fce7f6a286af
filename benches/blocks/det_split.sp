Parix detector response split into its intrinsic, drain, source-divider and ret terms

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* RETURN
* Ideal until the last run, which puts ret behind 730 ohm (the bottom resistor
* of parix_refs) with the nine 30 um cmim units of parix_refs on it.
vret retsrc vss 20m
rretsrc retsrc ret 1m
xcr0 ret vss cap_cmim w=30e-6 l=30e-6
xcr1 ret vss cap_cmim w=30e-6 l=30e-6
xcr2 ret vss cap_cmim w=30e-6 l=30e-6
xcr3 ret vss cap_cmim w=30e-6 l=30e-6
xcr4 ret vss cap_cmim w=30e-6 l=30e-6
xcr5 ret vss cap_cmim w=30e-6 l=30e-6
xcr6 ret vss cap_cmim w=30e-6 l=30e-6
xcr7 ret vss cap_cmim w=30e-6 l=30e-6
xcr8 ret vss cap_cmim w=30e-6 l=30e-6

* ANTENNA
* 27.13 mV peak from 92 ohm is -30 dBm available.
.param carrier=27.13m
vant ant ret dc 0 sin(0 {carrier} 200meg 0 0 0)
rant ant rf 92

* GATE
vgate gsrc vss 0.7
rgate gsrc vg 100k

* AMPLIFIER INPUT
rin out ret 1meg
xcin out vss cparasitic c=6.5p
cbig out vss 1e-18                     $ ideal drain ground, set by the drain run

xdut rf vg out vss parix_det

* CHANNEL RESISTANCE
* The probe has its own return, since its drain cmim on ret would decouple ret.
vretp retp vss 20m
vrac rch retp dc 0 ac 1
vrdrain rdrain retp 0
xrch rch vg rdrain vss parix_det

.control
set num_threads=1

* BENCH
* As benches/blocks/det.sp: Vov of 200 mV, 92 ohm antenna, ideal ret.
op
let vth = @n.xdut.xmd.nsg13_lv_nmos[vth]
let vgset = 0.02 + vth + 0.2
alter vgate dc = vgset
set vgset_value = $&vgset
op
let out_dc = v(out)
set out_dc_value = $&out_dc
ac lin 1 10k 10k
let rch_kohm = 1e-3/real(i(vrdrain))
print rch_kohm
tran 50p 700n 0 50p
meas tran out_on avg v(out) from=500n to=700n
let step_mv = 1000*($out_dc_value - out_on)
print step_mv

* SOURCE DIVIDER
* The antenna's resistance is taken out, so rf sees the full 27.13 mV.
alter rant = 1e-3
tran 50p 700n 0 50p
meas tran out_on avg v(out) from=500n to=700n
let step_source_mv = 1000*($out_dc_value - out_on)
print step_source_mv

* DRAIN
* 50 pF more on out leaves 0.4% of the carrier there, and the drain settles
* with a time constant near 0.2 us.
alter cbig = 50p
tran 50p 3u 0 50p
meas tran out_on avg v(out) from=2.8u to=3u
let step_intrinsic_mv = 1000*($out_dc_value - out_on)
set step_intrinsic_value = $&step_intrinsic_mv
print step_intrinsic_mv

* OVERDRIVE EXPONENT
* d ln(step) / d ln(Vov) at the intrinsic point, from 200 and 210 mV
let vg210 = $vgset_value + 0.01
alter vgate dc = vg210
op
let out_dc = v(out)
set out_dc_value = $&out_dc
tran 50p 3u 0 50p
meas tran out_on avg v(out) from=2.8u to=3u
let step_210_mv = 1000*($out_dc_value - out_on)
let ov_exp = ln(step_210_mv/$step_intrinsic_value)/ln(0.21/0.2)
print ov_exp

* RET
* The bench again, with ret's decoupling in series with the antenna
let vg200 = $vgset_value
alter vgate dc = vg200
alter cbig = 1e-18
alter rant = 92
alter rretsrc = 730
op
let out_dc = v(out)
set out_dc_value = $&out_dc
tran 50p 1.2u 0 50p
meas tran out_on avg v(out) from=1.0u to=1.2u
let step_ret_mv = 1000*($out_dc_value - out_on)
print step_ret_mv
.endc
.end

Parix readout loop: closed-loop bandwidth from the antenna and loop gain at the amplifier input

.include ../spice/parix_channel.sp
.include common/static.inc

* OPEN-LOOP COPY
* This copies parix_afe from spice/parix_channel.sp with the loop opened at
* the amplifier input, where inn stays with the amplifier and the DAC and fbn
* is the divider's end. Keep it in step with the original, and the closed-loop
* comparison below shows when it is not.
.subckt parix_afe_open vdd vss rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q inn fbn
xbias vdd vss iamp igb idac iref parix_bias
xrefs vdd vss iref ret vcmp parix_refs
xgbias vdd vss igb ret ov0 ov1 ov2 vg parix_gbias
xdet rf vg det vss parix_det
xamp vdd vss iamp det inn out parix_amp
xfb out fbn vss parix_fb
xdac vdd vss idac t0 t1 t2 t3 t4 t5 half inn parix_dac
xcmp vdd vss strobe out vcmp q parix_cmp
xcwdet det vss cparasitic C=20f
xcwinn inn vss cparasitic C=15f
xcwout out vss cparasitic C=30f
xcwvg vg vss cparasitic C=10f
xcwret ret vss cparasitic C=20f
xcwvcmp vcmp vss cparasitic C=15f
xcwbias1 iamp vss cparasitic C=10f
xcwbias2 igb vss cparasitic C=10f
xcwbias3 idac vss cparasitic C=10f
xcwbias4 iref vss cparasitic C=10f
.ends

* CLOSED LOOP
xafe vdd 0 rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q parix_afe
vantenna antenna ret dc 0 ac 1
rantenna antenna rf 92

* OPENED LOOP
* Both injection sources are zero at DC, so the copy keeps the closed-loop
* operating point.
xopen vdd 0 rf_open ret_open out_open ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q_open inn fbn parix_afe_open

* The open copy's bias gets the same seeds as the channel's.
.nodeset v(xopen.xbias.ng)=0.38
.nodeset v(xopen.xbias.nd)=0.48
.nodeset v(xopen.xbias.a)=0.77
.nodeset v(xopen.xbias.b)=0.77
.nodeset v(xopen.xbias.e2)=0.72
.nodeset v(xopen.xbias.tail)=0.42
vantenna_open antenna_open ret_open dc 0 ac 1
rantenna_open antenna_open rf_open 92
cload_open out_open 0 1p
vinj inn fbn dc 0 ac 0
iinj 0 inn dc 0 ac 0

.control
set num_threads=1
save v(out) v(out_open) v(inn) v(fbn) i(vinj)

* BANDWIDTH
ac dec 20 1 1g
let gain = mag(v(out))
meas ac gain_1k find gain at=1k
let gain_3db = gain_1k/sqrt(2)
meas ac f_3db when gain=gain_3db fall=1
let bw_khz = f_3db/1e3
let copy_error_db = vecmax(abs(db(v(out_open)/v(out))))
print gain_1k bw_khz copy_error_db

* VOLTAGE INJECTION
alter vantenna acmag=0
alter vantenna_open acmag=0
alter vinj acmag=1
ac dec 20 1 1g
let loop_voltage = -v(fbn)/v(inn)

* CURRENT INJECTION
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g
let loop_current = i(vinj)/(1 - i(vinj))

* LOOP GAIN
* Middlebrook's combination of the two injections.
let tloop = (ac2.loop_voltage*loop_current - 1)/(ac2.loop_voltage + loop_current + 2)
let tmag = mag(tloop)
let tphase = 180*cph(tloop)/pi
meas ac t_1hz find tmag at=1
meas ac f_cross when tmag=1 fall=1
meas ac phase_cross find tphase at=f_cross
let a0_db = 20*log10(t_1hz)
let fc_khz = f_cross/1e3
let pm_deg = 180 + phase_cross
print a0_db fc_khz pm_deg
.endc
.end

* READOUT LOOP
* The includer drives the loop from vantenna and breaks it with vinj, a zero
* volt source from the amplifier input (inn) to the divider's tap (fbn), and
* iinj, a current source into inn. Both breaks are zero at DC, so every sweep
* keeps the closed-loop operating point.

* BANDWIDTH
ac dec 20 1 1g
let gain = mag(v(out))
meas ac gain_1k find gain at=1k
let gain_3db = gain_1k/sqrt(2)
meas ac f_3db when gain=gain_3db fall=1
let bw_khz = f_3db/1e3
print gain_1k bw_khz

* VOLTAGE INJECTION
alter vantenna acmag=0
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

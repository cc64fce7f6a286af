* LOOP GAIN
* The includer breaks its loop with vinj, a zero volt source from the loop's
* input (loop_in) to its return (loop_return), and iinj, a current source into
* loop_in. Both are zero at DC, so every sweep keeps the closed-loop operating
* point.

* VOLTAGE INJECTION
alter vinj acmag=1
ac dec 20 1 1g
let loop_voltage = -v(loop_return)/v(loop_in)
set voltage_plot = $curplot

* CURRENT INJECTION
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g
let loop_current = i(vinj)/(1 - i(vinj))

* MIDDLEBROOK
let tloop = ({$voltage_plot}.loop_voltage*loop_current - 1)/({$voltage_plot}.loop_voltage + loop_current + 2)
let tmag = mag(tloop)
let tphase = 180*cph(tloop)/pi
meas ac t_1hz find tmag at=1
meas ac f_cross when tmag=1 fall=1
meas ac phase_cross find tphase at=f_cross
let a0_db = 20*log10(t_1hz)
let fc_khz = f_cross/1e3
let pm_deg = 180 + phase_cross
print a0_db fc_khz pm_deg

* LOOP GAIN
* Loop gain at DC, crossover and phase margin from Middlebrook's two
* injections (middlebrook.inc) over 1 Hz to 1 GHz. The loop's input and
* return are the nodes that the variables loop_in and loop_return name, or
* else the nodes loop_in and loop_return.
if $?loop_in = 0
  set loop_in = loop_in
end
if $?loop_return = 0
  set loop_return = loop_return
end
set loop_sweep = ( dec 20 1 1g )
.include middlebrook.inc
let tmag = mag(tloop)
let tphase = 180*cph(tloop)/pi
meas ac t_1hz find tmag at=1
meas ac f_cross when tmag=1 fall=1
meas ac phase_cross find tphase at=f_cross
let a0_db = 20*log10(t_1hz)
let fc_khz = f_cross/1e3
let pm_deg = 180 + phase_cross
print a0_db fc_khz pm_deg

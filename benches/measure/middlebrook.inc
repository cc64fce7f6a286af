* MIDDLEBROOK'S TWO INJECTIONS
* The includer breaks its loop with vinj, a zero volt source from the loop's
* input to its return, and iinj, a current source into the input; it names
* the two nodes in the variables loop_in and loop_return and the sweep in
* loop_sweep, a list of the arguments of ac. Both sources are zero at DC, so
* every sweep keeps the closed-loop operating point. The loop gain tloop is
* left in the current injection's plot, and the voltage ratio is carried over
* to it by name, since each analysis makes a plot of its own.
alter iinj acmag=0
alter vinj acmag=1
ac $loop_sweep
let loop_voltage = -v($loop_return)/v($loop_in)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac $loop_sweep
let loop_current = i(vinj)/(1 - i(vinj))
let tloop = ({$voltage_plot}.loop_voltage*loop_current - 1)/({$voltage_plot}.loop_voltage + loop_current + 2)

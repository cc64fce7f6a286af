* LOOP GAIN AT TWO OUTPUT LEVELS
* The includer has run levels.inc, which leaves level_high and level_low in
* its DC plot, and feeds the loop as loop.inc asks. At each level the two
* injections run at 1 Hz, where the loop gain stands for its value at DC. Each
* analysis makes a plot of its own, so the voltage ratio is carried over to
* the current injection's plot by name.
set level_high = "$&level_high"
set level_low = "$&level_low"
alter vantenna acmag=0

alter vantenna dc = $level_high
alter iinj acmag=0
alter vinj acmag=1
ac lin 1 1 1
let voltage_high = -v(fbn)/v(inn)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac lin 1 1 1
let current_high = i(vinj)/(1 - i(vinj))
let loop_high = ({$voltage_plot}.voltage_high*current_high - 1)/({$voltage_plot}.voltage_high + current_high + 2)
let a0_high_db = 20*log10(mag(loop_high))
print a0_high_db

alter vantenna dc = $level_low
alter iinj acmag=0
alter vinj acmag=1
ac lin 1 1 1
let voltage_low = -v(fbn)/v(inn)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac lin 1 1 1
let current_low = i(vinj)/(1 - i(vinj))
let loop_low = ({$voltage_plot}.voltage_low*current_low - 1)/({$voltage_plot}.voltage_low + current_low + 2)
let a0_low_db = 20*log10(mag(loop_low))
print a0_low_db

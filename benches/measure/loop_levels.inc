* LOOP GAIN AT TWO OUTPUT LEVELS
* The includer has run levels.inc, which leaves level_high and level_low in
* its DC plot, and feeds the loop as loop.inc asks. At each level the two
* injections (middlebrook.inc) run at 1 Hz, where the loop gain stands for
* its value at DC.
set level_high = "$&level_high"
set level_low = "$&level_low"
set loop_in = inn
set loop_return = fbn
set loop_sweep = ( lin 1 1 1 )
alter vantenna acmag=0

alter vantenna dc = $level_high
.include middlebrook.inc
let a0_high_db = 20*log10(mag(tloop))
print a0_high_db

alter vantenna dc = $level_low
.include middlebrook.inc
let a0_low_db = 20*log10(mag(tloop))
print a0_low_db

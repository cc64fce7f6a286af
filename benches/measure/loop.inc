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

* LOOP GAIN
alter vantenna acmag=0
set loop_in = inn
set loop_return = fbn
.include loop_gain.inc

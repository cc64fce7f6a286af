* Noise measure: a 10 kOhm source resistor behind a noiseless gain of 10
vantenna antenna 0 dc 0 ac 1
rsource antenna mid 10k
egain out 0 mid 0 10

.control
.include ../../benches/measure/noise.inc
.endc
.end

* Noise measure: the input source is missing, so the measure must fail
vdrive antenna 0 dc 0 ac 1
rsource antenna mid 10k
egain out 0 mid 0 10

.control
.include ../../benches/measure/noise.inc
.endc
.end

* Level measure: out = 0.7 + 100 v(a), so out is 0.70 V at 0 and 0.25 V at -4.5 mV
vantenna a 0 dc 0
bout out 0 v = 0.7 + 100*v(a)

.control
.include ../../benches/measure/levels.inc
.endc
.end

* Level measure: out = 0.7 + 10 v(a) never falls to 0.25 V, so the measure must fail
vantenna a 0 dc 0
bout out 0 v = 0.7 + 10*v(a)

.control
.include ../../benches/measure/levels.inc
.endc
.end

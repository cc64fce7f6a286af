* Power measure: 250 uA from 1.2 V after the search is 0.3 mW, 500 uA before it
vsupply supply 0 1.2
rsupply supply vdd 1
iload vdd 0 pwl(0 500u 41.99u 500u 42u 250u)
vdone done 0 1.2

.control
tran 10n 44u
.include ../../benches/measure/power.inc
.endc
.end

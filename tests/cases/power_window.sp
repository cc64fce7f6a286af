* Power measure: 500 uA from 1.2 V after the search is 0.6 mW, 1 mA before it
vsupply supply 0 1.2
rsupply supply vdd 1
iload vdd 0 pwl(0 1m 11.49u 1m 11.5u 500u)
vdone done 0 1.2
.csparam tread=11.5u tstop=12.5u

.control
tran 10n 12.5u
.include ../../benches/measure/power.inc
.endc
.end

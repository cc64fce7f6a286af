* Power measure with the supply source renamed: must fail
vsource supply 0 1.2
rsupply supply vdd 1
iload vdd 0 pwl(0 1m 11.49u 1m 11.5u 500u)
vdone done 0 1.2
.csparam tread=11.5u tstop=12.5u

.control
tran 10n 12.5u
.include ../../benches/measure/power.inc
.endc
.end

* Keyed measure: with no node out the measure must fail
.param pavail=1u tkey=2u khalf=2.5u tavg=1u
vstep steps 0 pwl(0 0.70 4.5u 0.70 4.52u 0.65 7u 0.65 7.02u 0.70 9.5u 0.70 9.52u 0.65 12u 0.65 12.02u 0.70 16u 0.70)
vdrift outx steps pwl(0 0 16u 32m)
rload outx 0 1meg
.include ../../benches/measure/keyed.inc
.tran 10n 16u
.end

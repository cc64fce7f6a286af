* Keyed measure: an output that rises when keyed on gives -50 kV/W
.param pavail=1u tkey=2u khalf=2.5u tavg=1u
vstep steps 0 pwl(0 0.65 4.5u 0.65 4.52u 0.70 7u 0.70 7.02u 0.65 9.5u 0.65 9.52u 0.70 12u 0.70 12.02u 0.65 16u 0.65)
vdrift out steps pwl(0 0 16u 32m)
rload out 0 1meg
.include ../../benches/measure/keyed.inc
.tran 10n 16u
.end

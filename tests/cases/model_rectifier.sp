* Model rectifier: 20 mV peak at the source, 200 mV overdrive, n = 1.3, gain 10
.param pavail=1u tkey=1u khalf=2.5u tavg=1u
vdd vdd 0 1.2
vkey key 0 pulse(0 1 {tkey+khalf} 20n 20n {khalf-20n} {2*khalf})
bcarrier rf ret v=20m*v(key)*sin(6.283185307*200e6*time)
nchannel vdd 0 rf ret out t0 t1 t2 t3 t4 t5 half rectifier
rtie0 t0 0 1k
rtie1 t1 0 1k
rtie2 t2 0 1k
rtie3 t3 0 1k
rtie4 t4 0 1k
rtie5 t5 0 1k
rtiehalf half 0 1k
cload out 0 1p
.model rectifier parix_channel ov_code=0 temp=27 gate_base=0.7 gate_step=0 threshold=0.48
+ slope_factor=1.3 conductance=1e-4 drain_capacitance=100p return_capacitance=1u
+ compare_level=0 return_error=0.02 lsb=1e-9 gain=10 bandwidth=10meg swing_low=0
+ readout_noise=0 flicker_corner=0
.include ../../benches/measure/keyed.inc
.control
pre_osdi ../../build/model/parix_channel.osdi
.endc
.tran 0.02n 8.5u 0 0.02n
.end

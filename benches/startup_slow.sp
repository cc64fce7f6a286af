Parix channel start-up: bias currents, gate bias and references after a 1 ms supply ramp

.include ../spice/parix_channel.sp
.include common/startup_copy.inc

vramp ramped 0 dc {vdd} pwl(0 0 1m {vdd})

.control
set num_threads=1

* OPERATING POINT
op
.include measure/startup_copy.inc

* START-UP
* Every node starts at zero. A 0.5 us step stops at slow_cold near 0.89 ms with
* a vanishing step in an npn13G2, so the step is held to 0.2 us.
tran 0.2u 1.05m 0 0.2u uic
.include measure/startup_ramp.inc
set ramp_end = 1e-3
set run_end = 1.05e-3
set figure = settle_slow_us
.include measure/startup.inc
.endc
.end

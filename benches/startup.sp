Parix channel start-up: bias currents, gate bias and references after a 2 us supply ramp

.include ../spice/parix_channel.sp
.include common/startup_copy.inc

vramp ramped 0 dc {vdd} pwl(0 0 2u {vdd})

.control
set num_threads=1

* OPERATING POINT
op
.include measure/startup_copy.inc
.include measure/startup_op.inc

* START-UP
* Every node starts at zero. The run lasts three times the settling row's 20 us
* after the ramp, so a late excursion is still seen.
tran 0.2u 62u 0 0.2u uic
.include measure/startup_ramp.inc
set ramp_end = 2e-6
set run_end = 62e-6
set figure = settle_us
.include measure/startup.inc
.endc
.end

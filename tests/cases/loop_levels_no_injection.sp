* Loop measure at two levels with no current injection source: must fail
.param pi=3.141592653589793
.param f1=1k f2=3meg rtop=99k rbottom=1k rin=1meg

* AMPLIFIER
* Unity-gain poles behind a gain of 20000/cosh(2 out). The antenna sits on
* 5 mV so that both levels fall inside the sweep.
vbase base 0 dc 5m
vantenna inp base dc 0 ac 1
ediff d1 0 inp inn 1
rpole1 d1 p1 1k
cpole1 p1 0 {1/(2*pi*f1*1k)}
ebuffer d2 0 p1 0 1
rpole2 d2 p2 1k
cpole2 p2 0 {1/(2*pi*f2*1k)}
bgain out 0 v = 0.5*asinh(v(p2)/25u)
rinput inn 0 {rin}

* FEEDBACK
rtop out fbn {rtop}
rbottom fbn 0 {rbottom}
vinj inn fbn dc 0 ac 0

.control
.include ../../benches/measure/levels.inc
.include ../../benches/measure/loop_levels.inc
.endc
.end

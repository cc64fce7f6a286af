* Loop gain measure: ideal two-pole amplifier in a divider of 1/100, broken between loop_in and loop_return
.param pi=3.141592653589793
.param a0=1e5 f1=1k f2=3meg rtop=99k rbottom=1k rin=1meg

* AMPLIFIER
* Unity-gain poles behind an ideal gain, with rin at the inverting input so
* that the current injection sees a finite impedance on both sides.
vantenna inp 0 dc 0
ediff d1 0 inp loop_in 1
rpole1 d1 p1 1k
cpole1 p1 0 {1/(2*pi*f1*1k)}
ebuffer d2 0 p1 0 1
rpole2 d2 p2 1k
cpole2 p2 0 {1/(2*pi*f2*1k)}
egain out 0 p2 0 {a0}
rinput loop_in 0 {rin}

* FEEDBACK
rtop out loop_return {rtop}
rbottom loop_return 0 {rbottom}
vinj loop_in loop_return dc 0 ac 0
iinj 0 loop_in dc 0 ac 0

.control
.include ../../benches/measure/loop_gain.inc
.endc
.end

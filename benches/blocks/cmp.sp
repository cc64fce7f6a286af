Parix comparator offset and decision delay

.param vcm=0.70 span=20m step=0.5m period=1u high=100n
.param first=800n steps={2*span/step} ramp_time={steps*period}
.param up_start={first-period/2} up_end={up_start+ramp_time} down_end={up_end+ramp_time}
.param ramp=1 vos=0 overdrive=1m
.param edge2={first+period} edge4={first+3*period} delay_end={first+3*period+high}
.param up_first={up_start+period} down_first={up_end+period}
.csparam up_first={up_first} down_first={down_first} up_end={up_end} down_end={down_end}
.csparam edge2={edge2} edge4={edge4} delay_end={delay_end}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* Rising edges at first + k*period. The kit buffer gives the clock its real edge.
* Its input is driven through 100 ohm with 200 ps edges like the channel's
* controls, since an ideal 50 ps edge into the buffer stalls the timestep.
vclk clk_gen 0 pulse(0 {vdd} {first-period} 200p 200p {high} {period})
rclk clk_gen clk_src 100
xclk clk clk_src vdd vss sg13g2_buf_1

* INPUTS
* inp sits behind 1 kOhm and 1 pF like the amplifier output. inn sees the
* 70 kOhm of an rppd string fed by the 10 uA reference current.
* The ramp climbs from -span to +span and back, one step per clock.
* The second run holds offset plus or minus the overdrive instead, each level
* set just after a falling clock edge.
vramp ramp_p cm pwl(0 {-span*ramp} {up_start} {-span*ramp} {up_end} {span*ramp} {down_end} {-span*ramp})
vstep src_p ramp_p pwl(0 {(vos-10m)*(1-ramp)}
+ {first+high} {(vos-10m)*(1-ramp)} {first+high+1n} {(vos+overdrive)*(1-ramp)}
+ {first+period+high} {(vos+overdrive)*(1-ramp)} {first+period+high+1n} {(vos+10m)*(1-ramp)}
+ {first+2*period+high} {(vos+10m)*(1-ramp)} {first+2*period+high+1n} {(vos-overdrive)*(1-ramp)})
vcm cm 0 {vcm}
rsrc_p src_p inp 1k
cload inp 0 1p
rsrc_n cm inn 70k

xdut vdd vss clk inp inn q parix_cmp
xload q_buf q vdd vss sg13g2_buf_1

.control
set num_threads=1
save v(clk) v(q) v(src_p) v(cm) v(vdd)

* OFFSET
tran 10n $&down_end
meas tran supply find v(vdd) at=10n
let half = supply/2
set half = $&half
* Each ramp must open with a decision the other way, so a trip point outside
* the span fails the measure instead of reading the span's end.
meas tran t_up when v(q)=$half rise=1 td=$&up_first
meas tran t_down when v(q)=$half fall=1 td=$&down_first
meas tran p_up find v(src_p) at=$&t_up
meas tran n_up find v(cm) at=$&t_up
meas tran p_down find v(src_p) at=$&t_down
meas tran n_down find v(cm) at=$&t_down
let offset = (p_up - n_up + p_down - n_down)/2
let offset_mv = offset*1e3
print offset_mv

* DECISION DELAY
set edge2 = $&edge2
set edge4 = $&edge4
set delay_end = $&delay_end
alterparam ramp=0
alterparam vos=$&offset
reset
tran 1n $delay_end
meas tran delay_rise trig v(clk) val=$half rise=2 targ v(q) val=$half rise=1 td=$edge2
meas tran delay_fall trig v(clk) val=$half rise=4 targ v(q) val=$half fall=1 td=$edge4
let delay_ns = 1e9*(delay_rise + delay_fall + abs(delay_rise - delay_fall))/2
print delay_ns
.endc

.end

Parix trim DAC currents into the amplifier input

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
* Stands in for the idac branch of the bias block, 5 uA sunk.
iidac ib vss 5u

* CODE
vt0 t0 vss 0
vt1 t1 vss 0
vt2 t2 vss 0
vt3 t3 vss 0
vt4 t4 vss 0
vt5 t5 vss 0
vhalf half vss 0

* OUTPUT
* iout is held where the amplifier keeps inn.
vout iout vss 20m

xdut vdd vss ib t0 t1 t2 t3 t4 t5 half iout parix_dac
.csparam supply={vdd}

.control
set num_threads=1

* Each result is kept in a variable, since every op opens a new plot.
op
let sample = i(vout)
set code0 = $&sample

alter vt0 dc=$&supply
op
let sample = i(vout)
set code1 = $&sample

alter vt1 dc=$&supply
alter vt2 dc=$&supply
alter vt3 dc=$&supply
alter vt4 dc=$&supply
op
let sample = i(vout)
set code31 = $&sample

alter vt5 dc=$&supply
op
let sample = i(vout)
set code63 = $&sample

alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0
alter vt4 dc=0
op
let sample = i(vout)
set code32 = $&sample

alter vt5 dc=0
alter vhalf dc=$&supply
op
let sample = i(vout)
set half0 = $&sample

let lsb_na = 1e9*($code1 - $code0)
let fs_ua = 1e6*$code63
let half_na = 1e9*($half0 - $code0)
let half_lsb = half_na/lsb_na
let mean_lsb = ($code63 - $code0)/63
let dnl_mid_lsb = abs(($code32 - $code31)/mean_lsb - 1)
let leak_na = 1e9*$code0
print lsb_na fs_ua half_na half_lsb dnl_mid_lsb leak_na
.endc

.end

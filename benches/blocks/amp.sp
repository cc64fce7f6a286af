Parix readout amplifier in its gain of 100 loop

.param vret=20m vofs=0 idac=6.5u

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
* Stands in for the iamp branch of the bias block, 10 uA sunk.
iiamp ib vss 10u

* INPUT
* The detector channel is about 3 kOhm at typical. Its noise belongs to the
* detector row, so the stand-in resistor is made noiseless.
vin src vss dc {vret} ac 0
vofs src ofs {vofs}
rdet ofs inp 3k noisy=0

* LOOP
* vinj and iinj break the loop at inn for the two injections. Both are zero at
* DC, so the closed-loop operating point stays.
xdut vdd vss ib inp inn out parix_amp
vinj inn fbn dc 0 ac 0
iinj vss inn dc 0 ac 0
xfb out fbn vss parix_fb

* TRIM CURRENT
* Mid-code of the DAC, from its own supply so that the amplifier current
* can be read from vdd alone. The current is that of a fixed voltage across
* one rppd unit of R1, so it follows the resistor corner and temperature as
* the channel's flat I*R current does, and its drop across R2 holds.
vdac dacs 0 {vdd}
vtrack track 0 {idac*2k}
xrtrack track tsense vss rppd w=1e-6 l=7.5e-6 m=1 b=0
vtsense tsense 0 0
fdac dacs fbn vtsense 1

* LOAD
xbus out vss cparasitic c=1p
xcmp out vss cparasitic c=10f

.control
set num_threads=1

* REST POINT
op
let vout_v = v(out)
let i_ua = -1e6*i(vdd)
let vos_mv = 1e3*(v(inp) - v(inn))
print vout_v i_ua vos_mv

* VOLTAGE INJECTION
alter vinj acmag=1
ac dec 20 1 1g
let vf = v(inn)
let vr = v(fbn)
let gain = v(out)/(v(inp) - v(inn))
let vloop = -vr/vf

* CURRENT INJECTION
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g
let ib_fb = i(vinj)
let ia_amp = 1 - ib_fb
let iloop = ib_fb/ia_amp

* LOOP GAIN
* Middlebrook's combination of the two injections.
let tloop = (ac1.vloop*iloop - 1)/(ac1.vloop + iloop + 2)
let tmag = mag(tloop)
let tph = 180*cph(tloop)/pi
let amag = mag(ac1.gain)
meas ac fc when tmag=1 fall=1
meas ac phase_c find tph at=fc
let pm_deg = 180 + phase_c
meas ac a1 find amag at=1
let a0_db = 20*log10(a1)
meas ac a_1meg find amag at=1meg
let gbw_mhz = a_1meg
meas ac fu when amag=1 fall=1
let funity_mhz = fu/1e6
let fc_khz = fc/1e3
print a0_db gbw_mhz funity_mhz fc_khz pm_deg

* CLOSED LOOP
alter iinj acmag=0
alter vin acmag=1
ac dec 20 1 100meg
let gcl = mag(v(out)/v(inp))
meas ac g1 find gcl at=10
let g3 = g1/sqrt(2)
meas ac f3 when gcl=g3 fall=1
let bw_khz = f3/1e3
let gain_cl = g1
print gain_cl bw_khz

* SWING
* The offset source walks out from above its rest point down past 0.2 V, and
* the slope at each end is compared with the slope at rest.
dc vofs -4m 9m 0.1m
let slope = deriv(v(out))
meas dc x_rest when v(out)=0.7
meas dc x_low when v(out)=0.2
meas dc x_high when v(out)=0.75
meas dc s_rest find slope at=x_rest
meas dc s_low find slope at=x_low
meas dc s_high find slope at=x_high
let swing_low_pct = 100*abs(s_low/s_rest - 1)
let swing_high_pct = 100*abs(s_high/s_rest - 1)
print swing_low_pct swing_high_pct

* NOISE
noise v(out) vin lin 1 100k 100k
setplot
let vn_nv = 1e9*inoise_spectrum
print vn_nv
.endc

.end

Parix detector at 300 GHz behind a lumped L-C match from the antenna

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* RETURN
vret ret vss 20m

* CARRIER AND MATCH
* 27.13 mV peak from 92 ohm is -30 dBm available.
.param fcarrier=300g
.param carrier=27.13m
.param rant=92
.param qind=15                         $ inductor Q at the carrier, capacitor ideal
.csparam fcarrier={fcarrier}
.csparam rant={rant}
.csparam qind={qind}

* GATE
* The gate source is moved to ret + vth + 0.2 V once the threshold has been read.
vgate gsrc vss 0.7
rgate gsrc vg 100k

* INPUT IMPEDANCE
* The drain is held at ret through 1 Gohm and shunted by the cell's own cmim, as in the channel.
vprobe probe ret dc 0 ac 1
xprobe probe vg pdrain vss parix_det
rpdrain pdrain ret 1g

* CHANNEL RESISTANCE
vrac rch ret dc 0 ac 1
vrdrain rdrain ret 0
xrch rch vg rdrain vss parix_det

* MATCHED DETECTOR
* The series L and shunt C are ideal lumped parts outside the core. They stand for the
* on-chip matching network, which the kit's compact models cannot represent at 300 GHz.
* The inductor loss is a series resistor of omega*L/Q, and the values are set below.
vant ant ret dc 0 ac 1 sin(0 {carrier} {fcarrier} 0 0 0)
rantenna ant node_a {rant}
cmatch node_a ret 50f
lmatch node_a node_l 30p
rloss node_l node_r 4
vsense node_r rf 0
xdut rf vg out vss parix_det

* The drain is held at ret by a source, because the 8 pF on out would take microseconds
* to settle. The rectified current times the drain resistance gives the open-circuit voltage.
vdrain out ret 0

.control
set num_threads=1

* GATE BIAS
op
let vth = @n.xdut.xmd.nsg13_lv_nmos[vth]
let vgset = 0.02 + vth + 0.2
alter vgate dc = vgset
op
let vth = @n.xdut.xmd.nsg13_lv_nmos[vth]
let vov_mv = 1000*(v(vg) - v(rf) - vth)
let i_off = i(vdrain)
set i_off_value = $&i_off
print vth vov_mv

ac lin 1 10k 10k
let rch_kohm = 1e-3/real(i(vrdrain))
print rch_kohm

* IMPEDANCE AT THE CARRIER
ac lin 1 $&fcarrier $&fcarrier
let zin = -1/i(vprobe)
let zin_re = real(zin)
let zin_im = imag(zin)
print zin_re zin_im

* L-SECTION DESIGN
* The series L tunes out the detector capacitance and the shunt C lifts the sum of the
* detector and coil resistance to 92 ohm. The coil resistance depends on L, so iterate.
let omega = 2*pi*fcarrier
let rload = zin_re
let xload = zin_im
let rcoil = 0
let count = 0
while count < 20
  let rtotal = rload + rcoil
  let qmatch = sqrt(rant/rtotal - 1)
  let xseries = qmatch*rtotal - xload
  let rcoil = xseries/qind
  let count = count + 1
end
let l_ph = 1e12*xseries/omega
let c_ff = 1e15*qmatch/(rant*omega)
let q_inductor = qind
print l_ph c_ff q_inductor rcoil
let l_value = 1e-12*l_ph
let c_value = 1e-15*c_ff
alter lmatch = l_value
alter cmatch = c_value
alter rloss = rcoil

* DELIVERED POWER
* Available power is 1/(8*rant) W for 1 V of source amplitude.
ac lin 1 $&fcarrier $&fcarrier
let pin = 0.5*(real(v(rf))*real(i(vsense)) + imag(v(rf))*imag(i(vsense)))
let delivered_fraction = 8*rant*pin
print delivered_fraction

* DRAIN RESISTANCE
* Found with the match and antenna return in place, since the rectified current also flows through them.
alter vdrain dc = 0.5m
op
let i_up = i(vdrain)
set i_up_value = $&i_up
alter vdrain dc = -0.5m
op
let rdrain_kohm = 1e-6/(i(vdrain) - $i_up_value)
set rdrain_value = $&rdrain_kohm
alter vdrain dc = 0
print rdrain_kohm

* RECTIFIED CURRENT
tran 0.08p 1.5n
meas tran i_on avg i(vdrain) from=1n to=1.5n
let i_rect_na = 1e9*(i_on - $i_off_value)
let step_mv = -i_rect_na*$rdrain_value*1e-3
let resp_kvw = step_mv*1e-3*100/1e-6/1000
print i_rect_na step_mv resp_kvw
.endc
.end

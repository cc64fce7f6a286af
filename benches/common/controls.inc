* SUPPLY AND CONTROLS
* Runs start from the operating point with the supply up, the clock and cal
* low and rst_n high; the start-up bench covers the supply ramp. rst_n falls
* at 0.1 us and rises at 0.5 us, so the logic is reset by an edge after the
* operating point, and its mid-scale code has settled by the first strobe.
* cal rises at 0.6 us and the clock at 0.75 us, a quarter period off the
* controls' half-microsecond grid, so no control edge meets a rising clock edge.
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clock_source 0 pulse(0 {vdd} 0.75u 200p 200p 249.8n 500n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 {vdd} 0.1u {vdd} 0.1002u 0 0.5u 0 0.5002u {vdd})
rreset reset_source rst_n 100
vcal cal_source 0 pwl(0 0 0.6u 0 0.6002u {vdd})
rcal cal_source cal 100

* OVERDRIVE CODE
* Code 4 unless a run sets ov_code. Each pin is tied to the supply or to
* ground through 1 kOhm, and the other tie is left open at 1 TOhm.
.param ov_code=4
.param ov_bit2={floor(ov_code/4)}
.param ov_bit1={floor(ov_code/2) - 2*floor(ov_code/4)}
.param ov_bit0={ov_code - 2*floor(ov_code/2)}
rov2_high ov2 vdd {1k + 1t*(1 - ov_bit2)}
rov2_low ov2 0 {1k + 1t*ov_bit2}
rov1_high ov1 vdd {1k + 1t*(1 - ov_bit1)}
rov1_low ov1 0 {1k + 1t*ov_bit1}
rov0_high ov0 vdd {1k + 1t*(1 - ov_bit0)}
rov0_low ov0 0 {1k + 1t*ov_bit0}

* OUTPUT LOAD
* The column bus of the next stage.
cload out 0 1p

* BIAS OPERATING POINT
* The seeds of benches/common/static.inc, inside the channel. They keep the
* operating point off the bias core's second solution at zero current.
.nodeset v(xchannel.xafe.xbias.ng)=0.38
.nodeset v(xchannel.xafe.xbias.nd)=0.48
.nodeset v(xchannel.xafe.xbias.a)=0.77
.nodeset v(xchannel.xafe.xbias.b)=0.77
.nodeset v(xchannel.xafe.xbias.e2)=0.72
.nodeset v(xchannel.xafe.xbias.tail)=0.42

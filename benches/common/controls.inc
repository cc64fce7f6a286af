* SUPPLY AND CONTROLS
* The supply ramps in 2 us. The bench clock starts shortly before cal, since
* the search is idle until then. Its edges fall a quarter period off the
* microsecond grid, so no control edge meets a clock edge. The transients
* start from a discharged circuit (uic), since the operating point at zero
* supply stalls on the bias block's unbiased bipolar core at slow.
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
vclock clock_source 0 pulse(0 {vdd} 20.25u 200p 200p 249.8n 500n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 5u 0 5.0002u {vdd})
rreset reset_source rst_n 100
vcal cal_source 0 pwl(0 0 22u 0 22.0002u {vdd})
rcal cal_source cal 100

* OVERDRIVE CODE
* Code 4 unless a run sets ov_code. Each pin is tied to the ramped supply or
* to ground through 1 kOhm, and the other tie is left open at 1 TOhm.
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

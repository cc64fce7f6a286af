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

* OVERDRIVE CODE 4
rov2 ov2 vdd 1k
rov1 ov1 0 1k
rov0 ov0 0 1k

* OUTPUT LOAD
* The column bus of the next stage.
cload out 0 1p

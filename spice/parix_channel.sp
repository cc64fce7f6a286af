* Parix detector channel

* ANALOG FRONT END AND READOUT
* The divider's tap (fbn) is a port of its own, so that a bench can open the
* readout loop between it and the amplifier input (inn). Every other user joins
* the two.
.subckt parix_afe vdd vss rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 half strobe q inn fbn
xbias vdd vss iamp igb idac iref iptat pg pg parix_bias
xrefs vdd vss iref ret vcmp parix_refs
xgbias vdd vss igb ret ov0 ov1 ov2 vg iptat parix_gbias
xdet rf vg det vss parix_det
xamp vdd vss iamp det inn out parix_amp
xfb out fbn vss parix_fb
xdac vdd vss idac t0 t1 t2 t3 t4 t5 half inn parix_dac
xcmp vdd vss strobe out vcmp q parix_cmp

* WIRE LOADS
* Block-to-block routes, estimated for a pixel pitch of about 150 um.
xcwdet det vss cparasitic C=20f
xcwinn inn vss cparasitic C=15f
xcwout out vss cparasitic C=30f
xcwvg vg vss cparasitic C=10f
xcwret ret vss cparasitic C=20f
xcwvcmp vcmp vss cparasitic C=15f
xcwbias1 iamp vss cparasitic C=10f
xcwbias2 igb vss cparasitic C=10f
xcwbias3 idac vss cparasitic C=10f
xcwbias4 iref vss cparasitic C=10f
xcwbias5 iptat vss cparasitic C=10f
.ends

* CHANNEL WITH ITS SEARCH LOGIC
.subckt parix_channel vdd vss rf ret out ov0 ov1 ov2 clk rst_n cal done
xafe vdd vss rf ret out ov0 ov1 ov2 t0 t1 t2 t3 t4 t5 done strobe q inn inn parix_afe

* input buffers
xbclk clk_buf clk vdd vss sg13g2_buf_1
xbrst rst_buf rst_n vdd vss sg13g2_buf_1
xbcal cal_buf cal vdd vss sg13g2_buf_1
xbq q_buf q vdd vss sg13g2_buf_1

* output buffers
xbstrobe strobe l_strobe vdd vss sg13g2_buf_1
xbt5 t5 l_t5 vdd vss sg13g2_buf_1
xbt4 t4 l_t4 vdd vss sg13g2_buf_1
xbt3 t3 l_t3 vdd vss sg13g2_buf_1
xbt2 t2 l_t2 vdd vss sg13g2_buf_1
xbt1 t1 l_t1 vdd vss sg13g2_buf_1
xbt0 t0 l_t0 vdd vss sg13g2_buf_1
xbdone done l_done vdd vss sg13g2_buf_1

* SEARCH LOGIC
* Bridge edges are those of sg13g2_buf_1 into a buffer input at typical,
* and the cosimulation delay is the clock to output of sg13g2_dfrbpq_1.
ain [clk_buf rst_buf cal_buf q_buf] [d_clk d_rst_n d_cal d_q] parix_from_analog
aout [d_strobe d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done] [l_strobe l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_done] parix_to_analog
asar [d_clk d_rst_n d_cal d_q] [d_strobe d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done] parix_search
.model parix_from_analog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=80p fall_delay=80p)
.model parix_to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=90p t_fall=70p)
.model parix_search d_cosim simulation="$ROOT/build/sar/parix_sar.so" delay=180p
.ends

Parix offset search, logic in Verilator against the transistor comparator

.param target=37.3 vcmp=0.70 lsb=3.2m
.param cal_at=2u
.param expected={floor(target-0.5)}
.csparam cal_at={cal_at} expected={expected}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK, RESET AND CAL
vclk clk_src 0 pulse(0 {vdd} 250n 200p 200p 249.8n 500n)
vrst rst_src 0 pwl(0 0 1u 0 1.0002u {vdd})
vcal cal_src 0 pwl(0 0 {cal_at} 0 {cal_at+200p} {vdd})
xclk clk clk_src vdd vss sg13g2_buf_1
xrst rst_n rst_src vdd vss sg13g2_buf_1
xcal cal cal_src vdd vss sg13g2_buf_1

* LOGIC
* Bridge edges are those of sg13g2_buf_1 into a buffer input and 10 fF at
* typical, and the cosimulation delay is the clock to output of sg13g2_dfrbpq_1.
ain [clk rst_n cal q] [d_clk d_rst_n d_cal d_q] from_analog
aout [d_strobe d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done] [l_strobe l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_done] to_analog
asar [d_clk d_rst_n d_cal d_q] [d_strobe d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done] sar
.model from_analog adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=80p fall_delay=80p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=90p t_fall=70p)
.model sar d_cosim simulation="$ROOT/build/sar/parix_sar.so" delay=180p

* LOGIC BUFFERS
xbs strobe l_strobe vdd vss sg13g2_buf_1
xb5 t5 l_t5 vdd vss sg13g2_buf_1
xb4 t4 l_t4 vdd vss sg13g2_buf_1
xb3 t3 l_t3 vdd vss sg13g2_buf_1
xb2 t2 l_t2 vdd vss sg13g2_buf_1
xb1 t1 l_t1 vdd vss sg13g2_buf_1
xb0 t0 l_t0 vdd vss sg13g2_buf_1
xbd done l_done vdd vss sg13g2_buf_1
xbq q q_cmp vdd vss sg13g2_buf_1

* DAC AND AMPLIFIER STAND-IN
* One code step moves the amplifier output by lsb. The output crosses vcmp
* half a step below target, so the search must end at floor(target - 0.5).
* The step passes one pole at the readout's worst closed-loop bandwidth
* (about 1.23 MHz, loop bench at slow), so a search that strobes before the
* output has settled misses the targets beside a code edge.
bamp amp_src 0 v = {vcmp} + {lsb}*({target} - 0.5
+ - 32*u(v(t5)-{vdd/2}) - 16*u(v(t4)-{vdd/2}) - 8*u(v(t3)-{vdd/2})
+ - 4*u(v(t2)-{vdd/2}) - 2*u(v(t1)-{vdd/2}) - u(v(t0)-{vdd/2}))
rpole amp_src pole 129.4k
cpole pole 0 1p
epole amp_drive 0 pole 0 1
ramp amp_drive out 1k
cout out 0 1p
vref ref_src 0 {vcmp}
rref ref_src vcmp_in 70k

xdut vdd vss strobe out vcmp_in q_cmp parix_cmp

.control
set num_threads=1
save v(clk) v(cal) v(done) v(strobe) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(vdd)
tran 5n 14u
meas tran supply find v(vdd) at=10n
let half = supply/2
meas tran t_done when v(done)=$&half rise=1
* The last bit changes on the same edge as done, so the code is read a
* quarter clock later.
let t_read = t_done + 125n
meas tran b5 find v(t5) at=$&t_read
meas tran b4 find v(t4) at=$&t_read
meas tran b3 find v(t3) at=$&t_read
meas tran b2 find v(t2) at=$&t_read
meas tran b1 find v(t1) at=$&t_read
meas tran b0 find v(t0) at=$&t_read
let code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let code_error = code - expected
let done_us = t_done*1e6
let search_us = (t_done - cal_at)*1e6
print code code_error done_us search_us
.endc

.end

# Parix

Parix is one pixel channel of a terahertz line-scan sensor on IHP SG13G2. An
unbiased sg13_lv NMOS rectifies the antenna signal fed into its source, and a
calibrated readout with a gain of 100 (40 dB) amplifies the rectified drain
voltage. The gate sits at a coded overdrive above a replica threshold, so the
responsivity, which goes as Ua²/(4(VG−Vth)), holds over process and
temperature without a per-pixel gain table. At start-up a successive-
approximation search trims the readout offset through a 6-bit current DAC and a
StrongARM comparator.

Every analog block is a transistor-level xschem schematic on the kit's
devices, and the channel above them is plain SPICE with the search logic
cosimulated in ngspice.

## Block diagram

```
            ret (about 20 mV, RF ground)                  vdd
             |                                             |
  antenna ---+--[92 ohm bench source]--> rf         parix_bias --> currents to every block
                                         |
                        vg --gate--[parix_det]--drain--+------------> inp
                        |     (cmim to vss)    (cmim)                parix_amp --+--> out (1 pF)
  ov[2:0] -->[parix_gbias]                                  inn <--+             |
             (replica, rppd ladder)                                |             |
                                            iout -->--[parix_dac]->+--[parix_fb R2]
                                                   t[5:0], half    +--[parix_fb R1]--vss
                                                         ^
   clk, rst_n, cal -->[parix_sar]--strobe-->[parix_cmp]<-- out, vcmp
                 done (= half) <--decision--     ^
                                             [parix_refs] --> vcmp, ret
```

| Cell | View | Ports |
|---|---|---|
| parix_det | xschem/parix_det.sch | rf vg out vss |
| parix_gbias | xschem/parix_gbias.sch | vdd vss ib ret ov0 ov1 ov2 vg |
| parix_bias | xschem/parix_bias.sch | vdd vss iamp igb idac iref |
| parix_refs | xschem/parix_refs.sch | vdd vss iref ret vcmp |
| parix_amp | xschem/parix_amp.sch | vdd vss ib inp inn out |
| parix_fb | xschem/parix_fb.sch | out inn vss |
| parix_dac | xschem/parix_dac.sch | vdd vss ib t0 t1 t2 t3 t4 t5 half iout |
| parix_cmp | xschem/parix_cmp.sch | vdd vss clk inp inn q |
| parix_afe | spice/parix_channel.sp | the eight cells above with their wire loads |
| parix_channel | spice/parix_channel.sp | vdd vss rf ret out ov0 ov1 ov2 clk rst_n cal done |
| parix_sar | rtl/parix_sar.sv | clk rst_n cal cmp strobe t[5:0] done |

## Results

Every figure below comes from one `make check` on a clean clone
(`signoff run signoff/parix.toml`, 2026-12-22), simulated on the schematic
netlists with their estimated wire loads. Each is the worst over the corners
that the row names (typical tt 1.20 V 27 °C, slow ss 1.14 V 125 °C, fast ff
1.26 V −40 °C, slow_cold ss 1.14 V −40 °C), with the corner where it occurs.

| Row | Limit | Figure | Where |
|---|---|---|---|
| resp_typical | ≥ 20 kV/W | 133.3 kV/W | typical |
| resp_typical_cold, resp_typical_hot | ≥ 20 kV/W | 131.4, 133.6 kV/W | typical at −40 and 125 °C |
| resp_slow, resp_slow_cold | ≥ 20 kV/W | 139.2, 134.3 kV/W | slow, slow_cold |
| resp_fast, resp_fast_hot | ≥ 20 kV/W | 120.1, 119.1 kV/W | fast, fast at 125 °C |
| resp_flat_low, resp_flat_high | ≥ 0.8414, ≤ 1.1885 | 0.893, 1.044 | fast at 125 °C, slow |
| offset_trimmed | ≤ 0.5 mV | 0.213 mV | typical, 20 samples, ±4 mV start |
| offset_trimmed_corners | ≤ 0.5 mV | 0.154 mV | typical, +4 mV start |
| offset_trimmed_stretch (stretch) | ≤ 0.25 mV | 0.213 mV | typical, 20 samples |
| offset_untrimmed (reported) | sigma | 0.357 mV | typical, 20 samples |
| trim_range | ≥ 10 mV | 12.42 mV | slow_cold |
| noise_100k | ≤ 30 nV/√Hz | 23.5 nV/√Hz | slow |
| bandwidth | ≥ 500 kHz | 1011 kHz | slow |
| phase_margin | ≥ 55° | 69.3° | fast |
| supply_power | ≤ 1.5 mW | 0.677 mW | typical |
| startup (2 µs ramp) | ≤ 20 µs | 16.0 µs | slow |
| thz_responsivity (reported) | | 124.0 kV/W | typical, match inductor Q of 15 |
| model_agreement, sar_bench, sar_reset, flow_* | | not built | pending |

The project's own rows in the same run:

| Row | Limit | Figure | Where |
|---|---|---|---|
| startup_slow_ramp (1 ms ramp) | ≤ 20 µs | 0 µs | every corner |
| startup_operating_point | ≤ 40% | 31.8% | slow_cold (amplifier bias 6.8 µA against 10 µA) |
| loop_gain_dc | ≥ 40 dB | 46.5 dB | slow |
| offset_code_edge | ≤ 0.5 mV | 0.186 mV | typical, 3.93 and 3.97 mV start |

The block configuration (`signoff run signoff/parix_blocks.toml`) holds each
cell to its budget in the plan. Two of its rows are missed and pending: the
gate bias overdrive at code 4 moves from 168 mV (slow) to 227 mV (fast)
against 192 to 208 mV, and the noise of `ret` is 9.7 nV/√Hz against 5. The
planted fault (the comparator output reaching the logic through an inverter)
fails offset_trimmed_corners, as it must.

## Build and check

```
make          # netlists, search logic, then the channel bench at typical
make check    # own tests, signoff run on each configuration in signoff/, then the pending list
```

`make` builds the xschem netlists into build/xschem, compiles the search logic
for Icarus and for the Verilator cosimulation, and prints the channel's
responsivity at typical. `.ci/run` installs what the build uses and calls
`make check`.

## Sign-off

The project needs the `signoff` command, which judges every bench against the
locked limits in signoff/parix.limits.toml (a copy of the specification's
limits) and the project's own block rows in signoff/parix_blocks.toml. Only a
last line of SIGNOFF PASS is signed off. A run ends SIGNOFF OPEN while items of
signoff/pending are still failing, and that list gives the reason for each.

In a configuration of kind models, signoff judges a row simulated on a
schematic as met, with a note. No block is drawn yet, so every row above is
still on schematic netlists, including noise, bandwidth and phase margin,
which the specification judges on the extracted netlist.

## Run times

CPU seconds of one ngspice run at typical, each deck from the CI run above,
eight runs at once on an 8-core machine:

| Bench | CPU per run | Runs in CI |
|---|---|---|
| channel | 100 s | 7 |
| cal | 43 s | 50, and 8 more for the planted fault |
| power | 45 s | 1 |
| startup | 74 s | 4 |
| loop | 15 s | 4 |
| trim | 13 s | 4 |
| noise | 4 s | 4 |
| thz | 1.5 s | 1 |

The plan budgets a calibration run under 30 s, and it still takes 43 s. The
whole of `.ci/run` on a clean clone took 12 min 40 s of wall time (84 CPU
minutes) on 8 cores.

## Tools

The search logic runs in the channel through Verilator (`vlnggen` of ngspice)
rather than Icarus. The Icarus bridge of ngspice hung one channel run in three
(doc/failures.rst). `make` compiles the logic with Icarus as well, for the reset test that is still to come.

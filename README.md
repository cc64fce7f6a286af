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
cosimulated in ngspice. The readout core (parix_amp, parix_fb and parix_dac)
is drawn in Magic Tcl, and every row that simulates it uses its extraction.
A Verilog-A model of the channel carries the records that are too long for
CI, and the search logic is placed and routed by the kit's stock OpenROAD
flow.

## Block diagram

```
            ret (about 20 mV, RF ground)                  vdd
             |                                             |
  antenna ---+--[92 ohm bench source]--> rf         parix_bias --> currents to every block,
                                         |          (drive joined to pg)  and iptat, the PTAT
                                         |                                share sunk at the replica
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
| parix_gbias | xschem/parix_gbias.sch | vdd vss ib ret ov0 ov1 ov2 vg iptat |
| parix_bias | xschem/parix_bias.sch | vdd vss iamp igb idac iref iptat drive pg |
| parix_refs | xschem/parix_refs.sch | vdd vss iref ret vcmp |
| parix_amp | xschem/parix_amp.sch | vdd vss ib inp inn out |
| parix_fb | xschem/parix_fb.sch | out inn vss |
| parix_dac | xschem/parix_dac.sch | vdd vss ib t0 t1 t2 t3 t4 t5 half iout |
| parix_cmp | xschem/parix_cmp.sch | vdd vss clk inp inn q |
| parix_afe | spice/parix_channel.sp | the eight cells above, with wire loads between them |
| parix_channel | spice/parix_channel.sp | vdd vss rf ret out ov0 ov1 ov2 clk rst_n cal done |
| parix_sar | rtl/parix_sar.sv | clk rst_n cal cmp strobe t[5:0] done |
| parix_channel (model) | model/parix_channel.va | vdd vss rf ret out t0 t1 t2 t3 t4 t5 half |

## Results

The table below is the whole of signoff's row lines from one clean-clone CI
run: the specification's locked rows, the project's own rows, the block rows
and the drawn core's rows, with the netlist and bench of each. "On the
schematic" in a channel row means that parix_det, parix_gbias, parix_bias,
parix_refs and parix_cmp are schematics with estimated wire loads, while the
drawn core (parix_amp, parix_fb, parix_dac) is simulated on its extraction.
The datasheet ("Parix terahertz detector channel") carries the same table
with the operating conditions, the planted faults, the model and the plots.

The design, its benches and its configurations last changed in commit
deb4a14, the commit that the table names. Later commits changed only
documents and the pending list's wording.

<!-- results: begin -->
<!-- Written by scripts/results_table.tcl from the report folders of the run below; do not edit by hand. -->

Every figure below is from one `.ci/run` on a clean clone of commit deb4a14,
with `signoff run` on each configuration. A row's figure is the worst over
the corners and samples that it names, and its line is signoff's own.

| Row | Limit and figure, as signoff printed them | Netlist | Run |
|---|---|---|---|
| resp_typical | 115.604 kV/W (at least 20) at typical | drawn core extracted, other cells schematic | parix, bench channel |
| resp_typical_cold | 119.519 kV/W (at least 20) at typical temp=-40 | drawn core extracted, other cells schematic | parix, bench channel |
| resp_typical_hot | 107.863 kV/W (at least 20) at typical temp=125 | drawn core extracted, other cells schematic | parix, bench channel |
| resp_slow | 111.766 kV/W (at least 20) at slow | drawn core extracted, other cells schematic | parix, bench channel |
| resp_slow_cold | 122.829 kV/W (at least 20) at slow_cold | drawn core extracted, other cells schematic | parix, bench channel |
| resp_fast | 113.21 kV/W (at least 20) at fast | drawn core extracted, other cells schematic | parix, bench channel |
| resp_fast_hot | 102.019 kV/W (at least 20) at fast temp=125 | drawn core extracted, other cells schematic | parix, bench channel |
| resp_fast_hot_low | 102.898 kV/W (at least 20) at fast_hot_low | drawn core extracted, other cells schematic | parix, bench channel |
| offset_trimmed | 0.2270316 mV (at most 0.5) at typical start_offset=-0.004 sample 11; 40 values from 0.0041854 to 0.22703 | drawn core extracted, other cells schematic | parix, bench cal |
| offset_trimmed_corners | 0.1718255 mV (at most 0.5) at slow_cold start_offset=-0.004; 10 values from 0.013087 to 0.17183 | drawn core extracted, other cells schematic | parix, bench cal |
| trim_range | 12.24056 mV (at least 10) at slow_cold; 5 values from 12.241 to 13.294 | drawn core extracted, other cells schematic | parix, bench trim |
| noise_100k | 22.78628 nV/rtHz (at most 30) at slow; 5 values from 15.612 to 22.786 | drawn core extracted, other cells schematic | parix, bench noise |
| bandwidth | 1439.436 kHz (at least 500) at slow; 5 values from 1439.4 to 2785.9 | drawn core extracted, other cells schematic | parix, bench loop |
| phase_margin | 63.123 deg (at least 55) at fast; 5 values from 63.123 to 70.268 | drawn core extracted, other cells schematic | parix, bench loop |
| supply_power | 0.5533949 mW (at most 1.5) at typical | drawn core extracted, other cells schematic | parix, bench power |
| startup | 4.959195 us (at most 20) at slow_cold; 5 values from 2.2695 to 4.9592 | drawn core extracted, other cells schematic | parix, bench startup |
| model_agreement | 0.0594 dB (at most 1) at fast_hot_low; 5 values from 0.0251 to 0.0594 | model fitted on the channel, drawn core extracted, other cells schematic | parix, bench model |
| sar_bench | 0 (at most 0) at typical | parix_sar RTL, channel model and parix_cmp schematic | parix, bench sar |
| sar_reset | 0 (at most 0) at typical | parix_sar RTL, channel model and parix_cmp schematic | parix, bench sar |
| flow_setup_slow | 18.5633 ns (at least 0) at typical | routed parix_sar, kit Liberty | parix, bench flow |
| flow_hold_slow | 0.3323 ns (at least 0) at typical | routed parix_sar, kit Liberty | parix, bench flow |
| flow_setup_fast | 19.4388 ns (at least 0) at typical | routed parix_sar, kit Liberty | parix, bench flow |
| flow_hold_fast | 0.1068 ns (at least 0) at typical | routed parix_sar, kit Liberty | parix, bench flow |
| flow_violations | 0 (at most 0) at typical | routed parix_sar, kit Liberty | parix, bench flow |
| startup_slow_ramp | 9.157705 us (at most 20) at slow_cold; 5 values from 0 to 9.1577 | drawn core extracted, other cells schematic | parix, bench startup_slow |
| startup_operating_point | 36.19567 % (at most 40) at fast_hot_low; 5 values from 10.215 to 36.196 | drawn core extracted, other cells schematic | parix, bench startup |
| offset_drift | 0.1371392 mV (at most 0.25) at fast; 5 values from 0.05321 to 0.13714 | drawn core extracted, other cells schematic | parix, bench drift |
| loop_gain_dc | 45.37102 dB (at least 40) at fast_hot_low; 5 values from 45.371 to 56.544 | drawn core extracted, other cells schematic | parix, bench loop |
| loop_gain_high | 45.4157 dB (at least 40) at fast_hot_low; 5 values from 45.416 to 56.576 | drawn core extracted, other cells schematic | parix, bench loop |
| loop_gain_low | 41.80161 dB (at least 40) at fast_hot_low; 5 values from 41.802 to 53.374 | drawn core extracted, other cells schematic | parix, bench loop |
| readout_headroom_high | 55.3 mV (at least 50) at fast_hot_low; 5 values from 55.3 to 87.43 | drawn core extracted, other cells schematic | parix, bench headroom |
| readout_headroom_low | 52.08 mV (at least 50) at fast_hot_low; 5 values from 52.08 to 87.46 | drawn core extracted, other cells schematic | parix, bench headroom |
| offset_code_edge | 0.1928014 mV (at most 0.5) at typical start_offset=0.0035125; 2 values from 0.18044 to 0.1928 | drawn core extracted, other cells schematic | parix, bench cal |
| front_spread | 0.05970763 (at most 0.03) at typical, sigma/mean of 20 samples | drawn core extracted, other cells schematic | parix, bench front |
| model_nep | 15.8866 pW/rtHz (at most 150) at typical | model fitted on the channel, drawn core extracted, other cells schematic | parix, bench model |
| resp_flat_low | 0.88249 (at least 0.8414) | as its rows | parix, goal over the rows that it names |
| resp_flat_high | 1.0625 (at most 1.1885) | as its rows | parix, goal over the rows that it names |
| resp_flat_low_margin | 0.88249 (at least 0.8913) | as its rows | parix, goal over the rows that it names |
| resp_flat_high_margin | 1.0625 (at most 1.122) | as its rows | parix, goal over the rows that it names |
| offset_trimmed_stretch (stretch) | met on the schematic: 0.2270316 mV (at most 0.25) at typical start_offset=-0.004 sample 11; 40 values from 0.0041854 to 0.22703 | drawn core extracted, other cells schematic | parix, bench cal |
| offset_untrimmed (stretch) | measured on the schematic: 0.2897 mV (no limit) at typical start_offset=-0.004, sigma of 20 samples; 2 values from 0.2897 to 0.326 | drawn core extracted, other cells schematic | parix, bench cal |
| thz_responsivity (stretch) | measured on the schematic: 78.42481 kV/W (no limit) at typical | drawn core extracted, other cells schematic | parix, bench thz |
| det_channel | 1.787258 kOhm (at least 1.2, at most 6) at fast; 5 values from 1.7873 to 3.3858 | schematic | parix_blocks, bench det |
| det_drain_carrier | 0.03376374 (at most 0.1) at fast; 5 values from 0.014591 to 0.033764 | schematic | parix_blocks, bench det |
| gbias_overdrive | 206.3911 mV (at least 192, at most 208) at fast; 5 values from 194.54 to 206.39 | schematic | parix_blocks, bench gbias |
| gbias_headroom | 391.6692 mV (at least 150) at slow_cold; 5 values from 391.67 to 602.2 | schematic | parix_blocks, bench gbias |
| bias_ir_flat | 0.755045 % (at most 2) at slow; 5 values from 0.27948 to 0.75504 | schematic | parix_blocks, bench bias |
| bias_currents | 36.2925 % (at most 40) at fast_hot_low; 5 values from 10.217 to 36.292 | schematic | parix_blocks, bench bias |
| bias_settle | 1.166787 us (at most 20) at fast_hot_low; 5 values from 0.20884 to 1.1668 | schematic | parix_blocks, bench bias |
| bias_settle_slow | 0 us (at most 20) at typical; 5 values from 0 to 0 | schematic | parix_blocks, bench bias |
| bias_supply | 32.73939 uA (at most 50) at fast_hot_low; 5 values from 23.46 to 32.739 | schematic | parix_blocks, bench bias |
| bias_loop_phase_margin | 58.9352 deg (at least 45) at fast; 5 values from 58.935 to 72.988 | schematic | parix_blocks, bench bias_loop |
| refs_ret | 20.84775 mV (at least 19, at most 21) at fast; 5 values from 19.944 to 20.848 | schematic | parix_blocks, bench refs |
| refs_vcmp | 0.6785865 V (at least 0.665, at most 0.735) at slow_cold; 5 values from 0.67859 to 0.71157 | schematic | parix_blocks, bench refs |
| refs_current | 39.53681 uA (at most 40) at fast; 5 values from 30.811 to 39.537 | schematic | parix_blocks, bench refs |
| refs_noise | 4.650137 nV/rtHz (at most 5) at slow; 5 values from 3.3893 to 4.6501 | schematic | parix_blocks, bench refs |
| dac_lsb | 208.71 nA (at least 190, at most 225) at fast_hot_low; 5 values from 208.1 to 208.71 | extracted | parix_blocks, bench dac |
| dac_full_scale | 13.1356 uA (at least 12, at most 14.2) at fast; 5 values from 13.092 to 13.136 | extracted | parix_blocks, bench dac |
| dac_half | 0.5055705 LSB (at least 0.4, at most 0.6) at slow_cold; 5 values from 0.5038 to 0.50557 | extracted | parix_blocks, bench dac |
| dac_dnl_mid | 0.03244174 LSB (at most 0.5) at slow; 5 values from 0.018184 to 0.032442 | extracted | parix_blocks, bench dac |
| dac_unit_sigma | 0.006927215 (at most 0.01) at typical, sigma/mean of 20 samples | extracted | parix_blocks, bench dac |
| amp_gbw_typical | 134.7208 MHz (at least 100) at typical | extracted | parix_blocks, bench amp |
| amp_gbw | 99.19991 MHz (at least 60) at slow; 5 values from 99.2 to 174.34 | extracted | parix_blocks, bench amp |
| amp_a0 | 85.03845 dB (at least 80) at fast_hot_low; 5 values from 85.038 to 95.349 | extracted | parix_blocks, bench amp |
| amp_closed_bw | 1698.466 kHz (at least 500) at slow; 5 values from 1698.5 to 3365.9 | extracted | parix_blocks, bench amp |
| amp_pm | 61.7555 deg (at least 55) at fast; 5 values from 61.755 to 70.105 | extracted | parix_blocks, bench amp |
| amp_noise | 16.43885 nV/rtHz (at most 18) at slow; 5 values from 11.143 to 16.439 | extracted | parix_blocks, bench amp |
| amp_current | 403.024 uA (at most 550) at fast_hot_low; 5 values from 386.04 to 403.02 | extracted | parix_blocks, bench amp |
| amp_rest | 0.7432319 V (at least 0.6, at most 0.8) at slow_cold; 5 values from 0.66796 to 0.74323 | extracted | parix_blocks, bench amp |
| amp_swing | 0.4905348 % (at most 2) at fast_hot_low; 5 values from 0.091964 to 0.49053 | extracted | parix_blocks, bench amp |
| amp_offset_sigma | 0.1880354 mV (at most 1) at typical, sigma of 20 samples | extracted | parix_blocks, bench amp |
| cmp_delay | 1.795198 ns (at most 50) at slow; 5 values from 0.84844 to 1.7952 | schematic | parix_blocks, bench cmp |
| cmp_offset | 2.26801 mV (at most 5) at typical, sigma of 20 samples | schematic | parix_blocks, bench cmp |
| search_code | 0 (at least 0, at most 0) at typical target=37.3; 15 values from 0 to 0 | schematic | parix_blocks, bench search |
| search_time | 10.25059 us (at most 20) at slow_cold; 5 values from 10.251 to 10.251 | schematic | parix_blocks, bench search |
| fb_ratio | 100.0001 (at least 99, at most 101) at slow; 5 values from 100 to 100 | extracted | parix_core, bench fb |
| dac_full_scale | 13.1356 uA (at least 12, at most 14.2) at fast; 5 values from 13.092 to 13.136 | extracted | parix_core, bench dac |
| amp_gbw | 99.19991 MHz (at least 60) at slow; 5 values from 99.2 to 174.34 | extracted | parix_core, bench amp |
| corners | typical, slow, fast, slow_cold, fast_hot_low | not simulated | parix_core, see its configuration |

The run's last lines:

```
figures: parix_fb.area_um2=1889.3 parix_dac.area_um2=9968.4 parix_amp.area_um2=57414
SIGNOFF PASS parix_core: 6 passed; not applicable: lef, rebuilt, goals
== signoff/pending
# Open items of the specification. Keys without a colon are the project's own:
# parts not built yet and rows that gate nothing, printed by CI beside the verdict.
differential_pair        not built yet: the specification's differential cross-coupled detector pair follows once every analog cell is drawn
pixel_column             not built yet: the specification's multi-pixel column follows the differential pair
parix:spec:front_spread               the pixel spread row (3%) is missed: 5.97% over the 20 fixed seeds at typical (benches/front.sp, was 13.4%) after three recorded levers and the 2/0.26 um detector; the bipolar core and the detector's own threshold are left (Pixel spread record)
parix:goals:resp_flat_low_margin      the 1 dB flatness goal (0.8913) is missed: 0.8828 at fast, 125 C (was 0.8537) after four recorded attempts with the 2/0.26 um detector; the replica's process term is left (Flatness margin)
CI wall time: 2347 s
WALL 2347.83 USER 17541.92 SYS 112.58
rc 0
```

<!-- results: end -->

## Layout

One Magic Tcl script, layout/parix_core.tcl with a file a block
(layout/parix_amp.tcl, parix_fb.tcl, parix_dac.tcl), places the kit's Magic
device generators and draws straight metal between them. `make layout` runs it
into build/layout/magic and then adds the EXTBlock layer over every rppd
(layout/extblock.py, KLayout), which Magic leaves out and the kit's LVS needs;
no GDS is committed. `signoff run signoff/parix_core.toml` holds the three
cells to zero DRC errors in the kit's KLayout deck, an LVS match with netgen,
and one row each on its extraction alone. The kit's deck passes an N+Activ
region whole when any part of it lies within 20 µm of a substrate tie, so
`make latchup-test` (tests/latchup.tcl with layout/latchup.drc, part of
`make check`) reads the tie distances LU.a and LU.b on every part of each
drawn cell's diffusions, and checks that a patched copy of parix_amp without
its cascode row's upper tie strip gives LU.b markers.

| Cell | Area | Matching as drawn | Own row on the extraction |
|---|---|---|---|
| parix_amp | 57,414 µm² | input pair as 16 fingers of 15 µm a device over two rows, AABB…BBAA with the rows swapped and a dummy finger at each end of a row; PMOS sources and NMOS sinks as unit arrays dealt in common centroid; NMOS cascodes interdigitated ABBA; the top mirror's M9 and M10 interleaved on one rail segment; Cc as cap_cmim | amp_gbw ≥ 60 MHz: 99.2 MHz at slow |
| parix_fb | 1,889 µm² | 105 rppd units in one row, R1 at the centre of R2's units, two dummies on the left and three on the right | fb_ratio 99 to 101: 100.0001 at every corner |
| parix_dac | 9,968 µm² | 89 PMOS units in a common-centroid core of 3 by 30, in a ring of dummy units, with a well-tie row across its middle | dac_full_scale 12.0 to 14.2 µA: 13.09 to 13.14 µA |

Areas are the bounding boxes that signoff reports. The pictures below are
rendered by KLayout from the built GDS (`make pictures`, layout/render.py):

![parix_amp](doc/layout_parix_amp.png)
![parix_fb](doc/layout_parix_fb.png)
![parix_dac](doc/layout_parix_dac.png)

## Build and check

```
make                 # netlists, search logic, model, layout, then the channel bench at typical
make check           # own tests, signoff run on each configuration in signoff/, then the pending list
make layout          # the drawn core into build/layout
make model           # the Verilog-A channel model into build/model (OpenVAF)
make sar-bench       # the search logic's bench and reset test through signoff
make latchup-test    # the drawn cells' tie distances, every part of each diffusion
make flow            # the stock OpenROAD flow on parix_sar into build/flow
make pictures        # the layout pictures in doc/
make plots           # the datasheet's plots from the sign-off run in PLOT_RUN
make crossings       # block, loop, noise and trim benches at the crossings that CI leaves out
make replica-record  # responsivity over the 20 mismatch seeds at overdrive codes 0 and 4
make offset-record   # calibration over the 20 mismatch seeds from both signs at every corner
make spread-split    # the front end's spread over the 20 mismatch seeds, split by mismatch group
make flatness-split  # the terms of the eight responsivity points against typical
make results-table CHECKOUT=DIR CI_LOG=FILE   # the table of results from a clean clone's CI run
make model-records   # the model's responsivity and noise-equivalent power records
```

`make` builds the xschem netlists into build/xschem, compiles the search logic
for Icarus and for the Verilator cosimulation, compiles the model, draws the
core and prints the channel's responsivity at typical. `.ci/run` installs what
the build uses and calls `make check`, which runs the three configurations
side by side and prints each report whole.

## Records

Records too long for CI are make targets, each written under doc/ with its
command and date:

- Crossings (doc/crossings.rst): every block bench, and the channel's loop,
  noise and trim benches, at ss 1.26 V −40 °C with wcs passives, tt 1.20 V
  27 °C and ss 1.14 V 125 °C with bcs passives, and ff 1.26 V −40 °C with wcs
  passives. All 136 rows are met. The two misses of the first record (vcmp at
  ff_wcs and the amplifier bench's resting output) were mended (Design
  failures, "vcmp left its window at the crossing ff_wcs" and "The
  amplifier's block bench rested off its window at two crossings").
- Replica record (doc/replica_record.rst, ``make replica-record``,
  2026-12-24, commit 304c058): the channel's responsivity at typical over the
  20 fixed mismatch seeds at codes 0 and 4. Sigma over mean is 3.9% at code 0
  (mean 272.3 kV/W) and 4.1% at code 4 (mean 114.7 kV/W, 104.1 to
  121.9 kV/W). The same record at commit de64fc8, before the spread levers and
  the 2/0.26 µm detector (doc/replica_record_before.rst), read 8.2% and 8.3%.
  That code 0 spreads less than code 4 does not clear the replica, since code
  0 is in moderate inversion, where the response hardly depends on the
  overdrive. The pixel spread record splits the spread by mismatch group and
  finds the bipolar core of parix_bias and the detector's own threshold on
  top.
- Offset record ("Offset record", ``make offset-record``,
  2026-12-24, commit ba2430a): the calibration over the 20 fixed mismatch
  seeds from −4 and +4 mV at each of the five corners, extracted core. The
  worst trimmed offset is 0.256 mV (typical, seed 2 from +4 mV), 0.213 to
  0.249 mV at the other corners, so every one of the 200 runs meets the
  0.5 mV row and one misses the 0.25 mV stretch row; sigma before trim is
  0.247 to 0.292 mV.
- Pixel spread record (doc/spread_record.rst, ``make spread-split``): the
  front end's rectified level over the 20 fixed seeds at typical, split by
  mismatch group, and the levers tried. As built the devices of parix_bias
  that make the ladder current gave 14.7 mV of overdrive sigma (10.5% of
  response) and the detector with its replica 12.2 mV (5.1%); within
  parix_bias the HBTs' emitter areas and the loop amplifier dominated, and
  each MOS mirror gave about 1 mV. With the loop pair at 8/4, XQ3 as eight
  units copying XQ2 and the detector and replica at 2/0.26 µm, front_spread
  is 5.97% (13.4% as built), against the 3% goal, which stays open.
- Flatness margin (doc/flatness.rst, ``make flatness-split``): the eight
  responsivity points split into the detector's intrinsic law, the source and
  drain dividers, `ret`, the overdrive and the readout, with the attempts to
  bring every point within 1 dB of typical.
- Model records (doc/model_code_record.rst, doc/model_power_record.rst,
  doc/model_nep_record.rst): responsivity against overdrive code and
  temperature, against available power, and the noise-equivalent power, each
  with three transistor checks. The model reads 4.9 dB high at code 0, and
  within about 1 dB of the transistors elsewhere (doc/datasheet.md). They
  ran on 2026-12-23 with the 1/0.13 µm detector and have not been rerun
  since, so they describe that earlier channel.
## Sign-off

The project needs the `signoff` command, which judges every bench against the
locked limits in signoff/parix.limits.toml (a copy of the specification's
limits), the project's own block rows in signoff/parix_blocks.toml, and the
drawn core in signoff/parix_core.toml. Only a last line of SIGNOFF PASS is
signed off. A run ends SIGNOFF OPEN while items of signoff/pending are still
failing, and that list gives the reason for each.

In a configuration of kind models, signoff judges a row simulated on a
schematic as met, with a note, and its row lines say "on the schematic"
whenever one cell of a run is a schematic. The datasheet names the netlist of
every figure.

## Run times

CI must stay within 25 minutes of wall time on 8 cores and 160 processor
minutes, since a later machine may have only 2 cores and CI stops at 120
minutes. Each bench has a budget in processor minutes, and a new bench pays
for its time before its rows land. The calibration runs start from the
operating point with the bias nodesets, raise `cal` at 0.6 µs and take three
clocks a bit, at reltol 1e-3, and the channel bench integrates its on window
by the trapezoidal rule at 0.5 ns steps, as the front-end bench does (Design
failures, "The front-end bench's step misread a longer detector"). The
start-up rows run as two benches, the 2 µs ramp on one channel copy for
62 µs (startup) and the 1 ms ramp on another (startup_slow), which costs
about half of the two copies in one 1.05 ms run that they replace.

The machine's speed varies from run to run: a clean-clone run of fbdaf62
took 18 min 8 s and 142 processor minutes, where another of 85a8000, the same
design, took 14 min 27 s and 113. The design before the cascode row's tie
strip ran in 14 min 42 s and 114 minutes (c583dff), 17 min 33 s and 134
(37a38a0) and 20 min 23 s and 152 (eca1e01). The run of the table below,
deb4a14, took 39 min 8 s and 294 processor minutes, over both of CI's
limits, and one of 0dbdc99 (which failed on the trim stall of Design
failures) on the same machine the same day took 27 min 19 s and 209. On
that machine the benches that the layout does not reach ran 1.6 to 2.2
times slower as well: the search logic's bench took 133 s (106 s in the
0dbdc99 run) against 60 s in the c583dff run, and the flow 154 s (120 s)
against 75 s. The trim bench costs more on this design: the sweeps of its
slow_cold run fall back to gmin stepping, source stepping and transient
operating points, as they did before the tie strip, and that run took
5 min 17 s (it ends `signoff sim signoff/parix.toml trim -j 5`) against
2 min 44 s for the commit before the tie strip (`--corner slow_cold`), each
timed once on the same machine the same day. The last clean clone, of
5630dba (main after the latch-up test took its cells and its copy's build
from the Makefile), took 22 min 48 s and 175 processor minutes on the same
machine, with the same verdicts and figures: within the 25 minutes but over
the 160 processor minutes, so no bench may be added before CI's time is
paid back. No run of this design has been timed on the machine of the
earlier runs.

<!-- times: begin -->
<!-- Written by scripts/ci_times.tcl from the run below; do not edit by hand. -->

The clean-clone CI run of commit deb4a14 took 39 min 8 s of wall time and
294 processor minutes on 8 cores, against 25 minutes and 160; the three
configurations took 293 of those minutes and the build and tests the rest.
For each bench of the channel configuration, its runs (with the reruns of the
planted faults), the median and the sum of their times; for the two other
configurations, their processor time as a whole. Budgets are processor minutes
(157 in all):

| Bench | Runs | Median a run | Sum | Budget |
|---|---|---|---|---|
| cal | 62 (10 for faults) | 64 s | 66.4 min | 40 min |
| channel | 8 | 375 s | 50.0 min | 30 min |
| drift | 5 | 34 s | 2.8 min | 2 min |
| flow | 1 | 154 s | 2.6 min | 2 min |
| front | 20 | 72 s | 24.1 min | 10 min |
| headroom | 5 | 14 s | 2.5 min | 2 min |
| loop | 5 | 98 s | 9.3 min | 5 min |
| model | 6 (1 for faults) | 500 s | 50.9 min | 20 min |
| noise | 5 | 27 s | 2.2 min | 2 min |
| power | 1 | 74 s | 1.2 min | 1 min |
| sar | 2 (1 for faults) | 133 s | 4.4 min | 4 min |
| startup | 5 | 41 s | 3.7 min | 2 min |
| startup_slow | 5 | 186 s | 15.7 min | 7 min |
| thz | 1 | 4 s | 0.1 min | 1 min |
| trim | 5 | 80 s | 14.6 min | 4 min |
| all of parix | | | 244.5 min processor, 38.4 min wall | |
| all of parix_blocks | 120 | | 43.4 min processor, 37.2 min wall | 21 min |
| all of parix_core | 15 | | 5.5 min processor, 29.5 min wall | 4 min |

<!-- times: end -->

## Tools

The search logic runs in the channel through Verilator (`vlnggen` of ngspice)
rather than Icarus. The Icarus bridge of ngspice hung one channel run in three
(Design failures, "Search logic hung the channel run"). The search's own bench
builds its Verilator library from the RTL of the tree that it runs in, and its
reset test runs in Icarus.

The model is compiled by OpenVAF and loaded by ngspice as OSDI. The search
logic is placed and routed by the kit's stock OpenROAD flow (FLOW_HOME), with
flow/config.mk, flow/parix_sar.sdc and scripts/flow.tcl. The SDC sources
signoff's sdc.tcl, which gives the port delays against the built clock tree.
The datasheet's plots are drawn by doc/plots.py with matplotlib, which
`make plots` installs from PyPI, since the machine lacks it.

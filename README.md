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
fbdaf62. After the commit that the table names, later commits changed only
documents and merged copies of the benches' shared measures and file helpers;
the clean-clone runs of fbdaf62 and of c8866f7 read the same 356 figures,
every one.

<!-- results: begin -->
<!-- Written by scripts/results_table.tcl from the report folders of the run below; do not edit by hand. -->

Every figure below is from one `.ci/run` on a clean clone of commit 85a8000,
with `signoff run` on each configuration. A row's figure is the worst over
the corners and samples that it names, and its line is signoff's own.

| Row | Limit and figure, as signoff printed them | Netlist | Run |
|---|---|---|---|
| resp_typical | 133.427 kV/W (at least 20) at typical | drawn core extracted, other cells schematic | parix, bench channel |
| resp_typical_cold | 141.419 kV/W (at least 20) at typical temp=-40 | drawn core extracted, other cells schematic | parix, bench channel |
| resp_typical_hot | 120.55 kV/W (at least 20) at typical temp=125 | drawn core extracted, other cells schematic | parix, bench channel |
| resp_slow | 123.834 kV/W (at least 20) at slow | drawn core extracted, other cells schematic | parix, bench channel |
| resp_slow_cold | 142.031 kV/W (at least 20) at slow_cold | drawn core extracted, other cells schematic | parix, bench channel |
| resp_fast | 135.572 kV/W (at least 20) at fast | drawn core extracted, other cells schematic | parix, bench channel |
| resp_fast_hot | 113.907 kV/W (at least 20) at fast temp=125 | drawn core extracted, other cells schematic | parix, bench channel |
| resp_fast_hot_low | 115.559 kV/W (at least 20) at fast_hot_low | drawn core extracted, other cells schematic | parix, bench channel |
| offset_trimmed | 0.2555266 mV (at most 0.5) at typical start_offset=0.004 sample 2; 40 values from 0.0024866 to 0.25553 | drawn core extracted, other cells schematic | parix, bench cal |
| offset_trimmed_corners | 0.1694138 mV (at most 0.5) at typical start_offset=0.004; 10 values from 0.002976 to 0.16941 | drawn core extracted, other cells schematic | parix, bench cal |
| trim_range | 12.44316 mV (at least 10) at slow_cold; 5 values from 12.443 to 13.295 | drawn core extracted, other cells schematic | parix, bench trim |
| noise_100k | 23.37729 nV/rtHz (at most 30) at slow; 5 values from 16.477 to 23.377 | drawn core extracted, other cells schematic | parix, bench noise |
| bandwidth | 1375.211 kHz (at least 500) at slow; 5 values from 1375.2 to 2485.7 | drawn core extracted, other cells schematic | parix, bench loop |
| phase_margin | 63.8884 deg (at least 55) at fast; 5 values from 63.888 to 70.412 | drawn core extracted, other cells schematic | parix, bench loop |
| supply_power | 0.5565512 mW (at most 1.5) at typical | drawn core extracted, other cells schematic | parix, bench power |
| startup | 4.947599 us (at most 20) at slow_cold; 5 values from 2.4786 to 4.9476 | drawn core extracted, other cells schematic | parix, bench startup |
| model_agreement | 0.0289 dB (at most 1) at fast; 5 values from 0.005 to 0.0289 | model fitted on the channel, drawn core extracted, other cells schematic | parix, bench model |
| sar_bench | 0 (at most 0) at typical | parix_sar RTL, channel model and parix_cmp schematic | parix, bench sar |
| sar_reset | 0 (at most 0) at typical | parix_sar RTL, channel model and parix_cmp schematic | parix, bench sar |
| flow_setup_slow | 18.5633 ns (at least 0) at typical | routed parix_sar, kit Liberty | parix, bench flow |
| flow_hold_slow | 0.3323 ns (at least 0) at typical | routed parix_sar, kit Liberty | parix, bench flow |
| flow_setup_fast | 19.4388 ns (at least 0) at typical | routed parix_sar, kit Liberty | parix, bench flow |
| flow_hold_fast | 0.1068 ns (at least 0) at typical | routed parix_sar, kit Liberty | parix, bench flow |
| flow_violations | 0 (at most 0) at typical | routed parix_sar, kit Liberty | parix, bench flow |
| startup_slow_ramp | 5.3 us (at most 20) at slow_cold; 5 values from 0 to 5.3 | drawn core extracted, other cells schematic | parix, bench startup |
| startup_operating_point | 36.19567 % (at most 40) at fast_hot_low; 5 values from 5.5619 to 36.196 | drawn core extracted, other cells schematic | parix, bench startup |
| offset_drift | 0.1584995 mV (at most 0.25) at fast; 5 values from 0.026285 to 0.1585 | drawn core extracted, other cells schematic | parix, bench drift |
| loop_gain_dc | 45.3454 dB (at least 40) at fast_hot_low; 5 values from 45.345 to 56.507 | drawn core extracted, other cells schematic | parix, bench loop |
| loop_gain_high | 45.41509 dB (at least 40) at fast_hot_low; 5 values from 45.415 to 56.576 | drawn core extracted, other cells schematic | parix, bench loop |
| loop_gain_low | 41.80099 dB (at least 40) at fast_hot_low; 5 values from 41.801 to 53.374 | drawn core extracted, other cells schematic | parix, bench loop |
| readout_headroom_high | 55.3 mV (at least 50) at fast_hot_low; 5 values from 55.3 to 87.43 | drawn core extracted, other cells schematic | parix, bench headroom |
| readout_headroom_low | 52.08 mV (at least 50) at fast_hot_low; 5 values from 52.08 to 87.46 | drawn core extracted, other cells schematic | parix, bench headroom |
| offset_code_edge | 0.1895989 mV (at most 0.5) at typical start_offset=0.0035675; 2 values from 0.18333 to 0.1896 | drawn core extracted, other cells schematic | parix, bench cal |
| model_nep | 14.4481 pW/rtHz (at most 150) at typical | model fitted on the channel, drawn core extracted, other cells schematic | parix, bench model |
| resp_flat_low | 0.8537 (at least 0.8414) | as its rows | parix, goal over the rows that it names |
| resp_flat_high | 1.0645 (at most 1.1885) | as its rows | parix, goal over the rows that it names |
| offset_trimmed_stretch (stretch) | missed on the schematic: 0.2555266 mV (at most 0.25) at typical start_offset=0.004 sample 2; 40 values from 0.0024866 to 0.25553, 1 outside | drawn core extracted, other cells schematic | parix, bench cal |
| offset_untrimmed (stretch) | measured on the schematic: 0.2631002 mV (no limit) at typical start_offset=-0.004, sigma of 20 samples; 2 values from 0.2631 to 0.29585 | drawn core extracted, other cells schematic | parix, bench cal |
| thz_responsivity (stretch) | measured on the schematic: 124.0432 kV/W (no limit) at typical | drawn core extracted, other cells schematic | parix, bench thz |
| det_channel | 4.036708 kOhm (at least 1.2, at most 6) at slow; 5 values from 3.4057 to 4.0367 | schematic | parix_blocks, bench det |
| det_drain_carrier | 0.01772926 (at most 0.1) at fast; 5 values from 0.01224 to 0.017729 | schematic | parix_blocks, bench det |
| gbias_overdrive | 193.8519 mV (at least 192, at most 208) at slow; 5 values from 193.85 to 204.17 | schematic | parix_blocks, bench gbias |
| gbias_headroom | 276.969 mV (at least 150) at slow_cold; 5 values from 276.97 to 494.07 | schematic | parix_blocks, bench gbias |
| bias_ir_flat | 0.6481633 % (at most 2) at slow; 5 values from 0.31325 to 0.64816 | schematic | parix_blocks, bench bias |
| bias_currents | 36.2925 % (at most 40) at fast_hot_low; 5 values from 5.476 to 36.292 | schematic | parix_blocks, bench bias |
| bias_settle | 1.184236 us (at most 20) at fast_hot_low; 5 values from 0.2428 to 1.1842 | schematic | parix_blocks, bench bias |
| bias_settle_slow | 0 us (at most 20) at typical; 5 values from 0 to 0 | schematic | parix_blocks, bench bias |
| bias_supply | 33.69931 uA (at most 50) at fast_hot_low; 5 values from 23.888 to 33.699 | schematic | parix_blocks, bench bias |
| bias_loop_phase_margin | 70.2915 deg (at least 45) at fast; 5 values from 70.291 to 80.156 | schematic | parix_blocks, bench bias_loop |
| refs_ret | 20.79072 mV (at least 19, at most 21) at fast; 5 values from 19.838 to 20.791 | schematic | parix_blocks, bench refs |
| refs_vcmp | 0.6774535 V (at least 0.665, at most 0.735) at slow_cold; 5 values from 0.67745 to 0.71116 | schematic | parix_blocks, bench refs |
| refs_current | 39.51603 uA (at most 40) at fast; 5 values from 30.714 to 39.516 | schematic | parix_blocks, bench refs |
| refs_noise | 4.633196 nV/rtHz (at most 5) at slow; 5 values from 3.3828 to 4.6332 | schematic | parix_blocks, bench refs |
| dac_lsb | 208.71 nA (at least 190, at most 225) at fast_hot_low; 5 values from 208.1 to 208.71 | extracted | parix_blocks, bench dac |
| dac_full_scale | 13.1356 uA (at least 12, at most 14.2) at fast; 5 values from 13.092 to 13.136 | extracted | parix_blocks, bench dac |
| dac_half | 0.5055705 LSB (at least 0.4, at most 0.6) at slow_cold; 5 values from 0.5038 to 0.50557 | extracted | parix_blocks, bench dac |
| dac_dnl_mid | 0.03244174 LSB (at most 0.5) at slow; 5 values from 0.018184 to 0.032442 | extracted | parix_blocks, bench dac |
| dac_unit_sigma | 0.006927215 (at most 0.01) at typical, sigma/mean of 20 samples | extracted | parix_blocks, bench dac |
| amp_gbw_typical | 134.7208 MHz (at least 100) at typical | extracted | parix_blocks, bench amp |
| amp_gbw | 99.19985 MHz (at least 60) at slow; 5 values from 99.2 to 174.34 | extracted | parix_blocks, bench amp |
| amp_a0 | 85.03845 dB (at least 80) at fast_hot_low; 5 values from 85.038 to 95.349 | extracted | parix_blocks, bench amp |
| amp_closed_bw | 1698.437 kHz (at least 500) at slow; 5 values from 1698.4 to 3365.8 | extracted | parix_blocks, bench amp |
| amp_pm | 61.7557 deg (at least 55) at fast; 5 values from 61.756 to 70.105 | extracted | parix_blocks, bench amp |
| amp_noise | 16.43885 nV/rtHz (at most 18) at slow; 5 values from 11.143 to 16.439 | extracted | parix_blocks, bench amp |
| amp_current | 403.024 uA (at most 550) at fast_hot_low; 5 values from 386.04 to 403.02 | extracted | parix_blocks, bench amp |
| amp_rest | 0.7432319 V (at least 0.6, at most 0.8) at slow_cold; 5 values from 0.66796 to 0.74323 | extracted | parix_blocks, bench amp |
| amp_swing | 0.4903844 % (at most 2) at fast_hot_low; 5 values from 0.091924 to 0.49038 | extracted | parix_blocks, bench amp |
| amp_offset_sigma | 0.2475369 mV (at most 1) at typical, sigma of 20 samples | extracted | parix_blocks, bench amp |
| cmp_delay | 1.795198 ns (at most 50) at slow; 5 values from 0.84844 to 1.7952 | schematic | parix_blocks, bench cmp |
| cmp_offset | 2.26801 mV (at most 5) at typical, sigma of 20 samples | schematic | parix_blocks, bench cmp |
| search_code | 0 (at least 0, at most 0) at typical target=37.3; 15 values from 0 to 0 | schematic | parix_blocks, bench search |
| search_time | 10.25059 us (at most 20) at slow_cold; 5 values from 10.251 to 10.251 | schematic | parix_blocks, bench search |
| fb_ratio | 100.0001 (at least 99, at most 101) at slow; 5 values from 100 to 100 | extracted | parix_core, bench fb |
| dac_full_scale | 13.1356 uA (at least 12, at most 14.2) at fast; 5 values from 13.092 to 13.136 | extracted | parix_core, bench dac |
| amp_gbw | 99.19985 MHz (at least 60) at slow; 5 values from 99.2 to 174.34 | extracted | parix_core, bench amp |
| corners | typical, slow, fast, slow_cold, fast_hot_low | not simulated | parix_core, see its configuration |

The run's last lines:

```
        note: mismatch was not simulated
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 11 s
figures: parix_fb.area_um2=1889.3 parix_dac.area_um2=9968.4 parix_amp.area_um2=57328
SIGNOFF PASS parix_core: 6 passed; not applicable: lef, rebuilt, goals
== signoff/pending
# Open items of the specification. Keys without a colon are the project's own:
# parts not built yet and rows that gate nothing, printed by CI beside the verdict.
differential_pair        not built yet: the specification's differential cross-coupled detector pair follows once every analog cell is drawn
pixel_column             not built yet: the specification's multi-pixel column follows the differential pair
offset_trimmed_stretch   the stretch row (0.25 mV, gates nothing) is missed at typical by one of 40 mismatch runs, 0.2555 mV with seed 2 from +4 mV; the offset record's worst over all five corners is 0.256 mV
CI wall time: 867 s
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
and one row each on its extraction alone.

| Cell | Area | Matching as drawn | Own row on the extraction |
|---|---|---|---|
| parix_amp | 57,328 µm² | input pair as 16 fingers of 15 µm a device over two rows, AABB…BBAA with the rows swapped and a dummy finger at each end of a row; PMOS sources and NMOS sinks as unit arrays dealt in common centroid; NMOS cascodes interdigitated ABBA; the top mirror's M9 and M10 interleaved on one rail segment; Cc as cap_cmim | amp_gbw ≥ 60 MHz: 99.2 MHz at slow |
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
- Replica record (doc/replica_record.rst): the channel's responsivity at
  typical over the 20 fixed mismatch seeds. Sigma over mean is 7.5% at code 0
  (mean 309.8 kV/W) and 9.1% at code 4 (mean 132.7 kV/W, 110.2 to 154.7 kV/W
  over the samples). That code 0 spreads less does not clear the replica:
  code 0 is in moderate inversion, where the response hardly depends on the
  overdrive. The pixel spread record splits the code 4 spread by mismatch
  group over the same seeds: the devices of parix_bias that make the ladder
  current `igb` give 14.7 mV of overdrive sigma (10.5% of response), the
  detector and its replica 12.2 mV (5.1%), the gate bias's own mirrors,
  ladder and switches 1.4 mV. Within parix_bias the bipolar core's emitter
  areas (17.6 mV alone) and the loop amplifier (7.9 mV) dominate, and each
  MOS mirror gives about 1 mV. It ran before the vcmp string changed and before the
  channel configuration gained rshunt, which moved noise_100k by 0.001 nV/√Hz
  and the trimmed offsets by under 0.002 mV at fast.
- Offset record ("Offset record", ``make offset-record``,
  2026-12-24, commit ba2430a): the calibration over the 20 fixed mismatch
  seeds from −4 and +4 mV at each of the five corners, extracted core. The
  worst trimmed offset is 0.256 mV (typical, seed 2 from +4 mV), 0.213 to
  0.249 mV at the other corners, so every one of the 200 runs meets the
  0.5 mV row and one misses the 0.25 mV stretch row; sigma before trim is
  0.247 to 0.292 mV.
- Pixel spread record (doc/spread_record.rst, ``make spread-split``): the
  front end's response over the 20 fixed seeds at typical, split by mismatch
  group, and the levers tried. With the loop amplifier's input pair at 8/4
  and XQ3 as eight units copying XQ2, front_spread is 9.1% (13.4% as built),
  against the 3% goal, which stays open.
- Model records (doc/model_code_record.rst, doc/model_power_record.rst,
  doc/model_nep_record.rst): responsivity against overdrive code and
  temperature, against available power, and the noise-equivalent power, each
  with three transistor checks. The model reads 4.9 dB high at code 0, and
  within about 1 dB of the transistors elsewhere (doc/datasheet.md).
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
by the trapezoidal rule at 1 ns steps.

The machine's speed varies from run to run: the clean-clone run of fbdaf62,
the same design, took 18 min 8 s and 142 processor minutes, with the channel
configuration at 115.8, the blocks at 22.4 and the core at 3.1 minutes.

<!-- times: begin -->
<!-- Written by scripts/ci_times.tcl from the run below; do not edit by hand. -->

The clean-clone CI run of commit 85a8000 took 14 min 27 s of wall time and
113 processor minutes on 8 cores, against 25 minutes and 160; the three
configurations took 113 of those minutes and the build and tests the rest.
For each bench of the channel configuration, its runs (with the reruns of the
planted faults), the median and the sum of their times; for the two other
configurations, their processor time as a whole. Budgets are processor minutes
(157 in all):

| Bench | Runs | Median a run | Sum | Budget |
|---|---|---|---|---|
| cal | 62 (10 for faults) | 29 s | 29.4 min | 42 min |
| channel | 8 | 126 s | 16.9 min | 23 min |
| drift | 5 | 14 s | 1.2 min | 2 min |
| flow | 1 | 74 s | 1.2 min | 2 min |
| headroom | 5 | 7 s | 1.1 min | 2 min |
| loop | 5 | 29 s | 3.1 min | 5 min |
| model | 6 (1 for faults) | 133 s | 14.5 min | 20 min |
| noise | 5 | 8 s | 0.7 min | 2 min |
| power | 1 | 28 s | 0.5 min | 1 min |
| sar | 2 (1 for faults) | 76 s | 2.5 min | 4 min |
| startup | 5 | 202 s | 16.4 min | 22 min |
| thz | 1 | 2 s | 0.0 min | 1 min |
| trim | 5 | 25 s | 2.8 min | 4 min |
| all of parix | | | 88.6 min processor, 14.2 min wall | |
| all of parix_blocks | 120 | | 21.6 min processor, 14.1 min wall | 23 min |
| all of parix_core | 15 | | 2.5 min processor, 10.8 min wall | 4 min |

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

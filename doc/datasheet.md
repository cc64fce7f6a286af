# Parix terahertz detector channel

Parix is one pixel channel of a terahertz line-scan sensor on IHP SG13G2. An
unbiased sg13_lv NMOS rectifies the antenna signal fed into its source, and a
readout with a gain of 100 (40 dB) amplifies the rectified drain voltage. The
gate is held at a coded overdrive above a replica threshold, so the
responsivity, which goes as Ua²/(4(VG−Vth)), holds over process and
temperature without a per-pixel gain table. At start-up a successive-
approximation search trims the readout's offset through a 6-bit current DAC
and a StrongARM comparator.

The channel contains a detector (parix_det), a replica gate bias with an rppd
ladder (parix_gbias), a bias block with a constant-gm branch and flat-I·R
branches (parix_bias), the `ret` and `vcmp` references (parix_refs), a
two-stage Miller amplifier (parix_amp) in a gain of 100 set by an rppd divider
(parix_fb), the trim DAC (parix_dac), the comparator (parix_cmp) and the
search logic (parix_sar). The amplifier, its divider and the DAC are drawn;
the other cells are schematics with estimated wire loads.

## Pins

| Pin | Direction | Level and use |
|---|---|---|
| vdd | supply | 1.14 to 1.26 V |
| vss | supply | ground |
| rf | input | antenna, 92 Ω source returned to `ret`; the carrier reaches the detector's source |
| ret | output | antenna DC return, about 20 mV, decoupled on chip by 12 pF |
| out | output | readout output, at `vcmp` (about 0.70 V) after calibration, falling with the rectified signal; drives 1 pF |
| ov2, ov1, ov0 | input | overdrive code, CMOS levels, Vov = 40 mV × (code + 1); code 4 (200 mV) is the operating point |
| clk | input | search clock, 2 MHz, CMOS levels |
| rst_n | input | asynchronous reset of the search logic, active low |
| cal | input | a rising edge starts a calibration |
| done | output | asserted when the search has ended; it switches in the DAC's half unit |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | −40 to 125 °C |
| Process | tt, ss and ff, with typical, wcs and bcs passives |
| Output load | 1 pF |
| Antenna | 92 Ω, carrier at the detector's source |
| Search clock | 2 MHz |

## Operation

After the supply rises, the bias block starts and settles within 20 µs. The
user releases `rst_n` and raises `cal` once the supply has been up for 20 µs,
with the carrier off. The search starts on the third rising clock edge after
`cal`, sets each bit from t5 down, waits two clocks, strobes the comparator
on the third and keeps the bit while `out` is above `vcmp`. At 2 MHz `done`
rises about 10.2 µs after `cal`, switches in the DAC's half unit, and the
code holds until the next `cal`. The carrier is applied after `done`, and
`out` falls from `vcmp` by the rectified signal times the gain.

The trimmed offset holds over temperature: with the code held, the offset at
the amplifier input moves by at most the offset_drift figure below from the
temperature of calibration to −40 and to 125 °C, since `ret`, `vcmp` and the
DAC carry only the flat I·R current and the gate bias sinks the PTAT share
of its own current at the replica.

## Results

Every figure in this section comes from the one clean-clone CI run that the
table below names. parix_amp, parix_fb and parix_dac are simulated on their
capacitance-only extraction in every row. parix_det, parix_gbias, parix_bias,
parix_refs and parix_cmp are schematics with estimated wire loads, so
signoff's own row lines say "on the schematic" for every channel row. Each
figure is the worst over the corners that its row names. The responsivity
is read by the trapezoidal rule at 1 ns steps in the keyed carrier's on
window (Design failures, "The channel bench's integrator took 1.3% of the
flatness").

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 °C | typical |
| slow | ss | 1.14 V | 125 °C | wcs |
| fast | ff | 1.26 V | −40 °C | bcs |
| slow_cold | ss | 1.14 V | −40 °C | wcs |
| fast_hot_low | ff | 1.14 V | 125 °C | bcs |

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

### Offset over mismatch at every corner

CI samples mismatch at typical only. The offset record ("Offset record",
`make offset-record` on 2026-12-24 at commit ba2430a, extracted core) runs the
calibration over the 20 fixed mismatch seeds from −4 and +4 mV at each corner:

| Corner | Worst trimmed | Mean trimmed | Over 0.25 mV | Sigma before trim |
|---|---|---|---|---|
| typical | 0.256 mV | 0.116 mV | 1 of 40 | 0.263 mV |
| slow | 0.213 mV | 0.105 mV | 0 of 40 | 0.247 mV |
| fast | 0.230 mV | 0.108 mV | 0 of 40 | 0.292 mV |
| slow_cold | 0.237 mV | 0.099 mV | 0 of 40 | 0.287 mV |
| fast_hot_low | 0.249 mV | 0.112 mV | 0 of 40 | 0.253 mV |

Every run meets the 0.5 mV row. The stretch figure, the worst over all 200
runs, is 0.256 mV against the 0.25 mV stretch row (missed by one run, seed 2
at typical from +4 mV): the trim leaves ±½ LSB (about 0.20 mV), and the rest
of the comparator's, the DAC's and the half unit's error must fit in 0.05 mV.

### Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| garbled_comparator | the comparator's output reaches the logic through an inverter | offset_trimmed_corners: all 10 runs give no offset, since the gain from the 1 mV step leaves its 90 to 110 window, and the measure says so |
| done_pulse | `done` falls one clock after it rises, so the half unit switches off again | sar_bench (18 of 18 cases fail) |
| detector_width_slip | the detector drawn 100 µm wide instead of 1 µm | model_nep (910 pW/√Hz at typical against 150) |
| fb_tap_slip | the divider's tap drawn one unit along the array | LVS of parix_fb |

## Model

model/parix_channel.va is a continuous-time Verilog-A model of the channel,
compiled by OpenVAF, with the ports `vdd vss rf ret out t0 t1 t2 t3 t4 t5
half` (parix_channel's analog pins and the trim code that the search logic
drives) and the overdrive code, temperature and untrimmed offset as
parameters. It contains these equations:

- Channel conductance g = G·ln(1 + exp(x)), with x = Vov/(n·Vt), which runs
  from weak to strong inversion.
- Rectified drain voltage ΔV = (Us² − Ud²)/4 · n · d ln(g)/dVG, which is
  n·Ua²/(4(VG − Vth)) in strong inversion ("Terahertz detector for imaging in
  180-nm standard CMOS process", Section 2, with the body effect that it
  leaves out). The instantaneous source and drain carriers are squared, so
  the bench's keyed 200 MHz carrier drives the model as it drives the
  transistors.
- The source divider (92 Ω and the `ret` decoupling against the channel) and
  the drain divider (the drain capacitance against the channel).
- The readout gain and its pole, the trimmed offset (input offset, DAC code
  and half unit with their LSB, `ret` and `vcmp`), and soft clipping at the
  output swing.
- Input noise, white and 1/f, and the channel's thermal noise 4kT·g.

The model bench (benches/model.tcl) fits the parameters at each corner from
block simulations through signoff's header and netlist, with the drawn cells
extracted: the gate bias and the detector's conductance against gate voltage
for G, n and the threshold, and the channel's analog part with its code held
for the gain, pole, trim LSB, `ret`, `vcmp`, the output swing and the noise.
It then runs the model and the transistor channel on the same keyed carrier at
−30 dBm. In the CI run of the table above, the fit at typical gave
n = 1.146, a readout gain of 99.76, an LSB of 0.411 mV at the input, a
closed-loop pole of 2.21 MHz and a white readout noise of 15.2 nV/√Hz with
its 1/f corner at 34.7 kHz, and the model agreed with the transistor channel
within 0.010 dB at typical, 0.009 dB at slow, 0.029 dB at fast, 0.014 dB at
slow_cold and 0.005 dB at fast_hot_low. Both channels are read by the same
deck, so they share its trapezoidal on window.

### Records

The records run on the model at typical, fitted at each temperature, and each
checks three points against the transistor channel (`make model-records`,
2026-12-23, extracted core). They ran before the readout was redrawn for
headroom, before the gate bias sank its PTAT share at the replica and before
the channel bench moved to the trapezoidal rule, and have not been rerun
since, so their figures describe that earlier channel.

- Responsivity against code and temperature (doc/model_code_record.rst): at
  code 4 the model gives 139.2, 131.6 and 118.0 kV/W at −40, 27 and 125 °C,
  and every code stays above 64 kV/W. The transistor checks differ by
  −0.23 dB (code 4, 125 °C) and −1.02 dB (code 7, −40 °C), and by +4.91 dB at
  code 0 and 27 °C (545 against 310 kV/W). The model's interpolation reads
  high in weak inversion, so figures below code 2 are not to be taken from it.
- Responsivity against available power (doc/model_power_record.rst): flat
  within 0.5 dB from −50 to −23 dBm, then compressed as the output reaches
  its swing (66.6 kV/W at −20 dBm). The transistor checks differ by −0.01,
  +0.07 and −0.52 dB at −40, −25 and −20 dBm.
- Noise-equivalent power (doc/model_nep_record.rst): 14.9 pW/√Hz at
  100 kHz against 14.8 pW/√Hz from the transistors' noise and responsivity.
  The model's input noise reads 12.6% high at 1 kHz and 15.2% high at 1 MHz.

## Area and layout

The drawn core is written by layout/parix_core.tcl from the kit's Magic
device generators. The areas are the bounding boxes that signoff reports.

| Cell | Area | Matching |
|---|---|---|
| parix_amp | 57,328 µm² | common-centroid input pair with dummies, unit arrays for the sources and sinks |
| parix_fb | 1,889 µm² | R1 at the centre of R2's units in one row with dummy ends |
| parix_dac | 9,968 µm² | common-centroid unit array in a ring of dummies |

The search logic, routed by the stock OpenROAD flow, has 108 cells (21
flip-flops) in 1,802 µm² of cell area on a 108.6 × 108.6 µm die at 30%
utilisation.

![parix_amp](layout_parix_amp.png)
![parix_fb](layout_parix_fb.png)
![parix_dac](layout_parix_dac.png)

## Plots

The plots are drawn by doc/plots.py (`make plots`) from the spec/values.csv
and run folders of the CI run named above, and from the model's records.

![Responsivity over the corners](plot_resp_corners.png)
![Loop gain at typical](plot_loop.png)
![Offset before and after trim](plot_offset.png)
![Model responsivity against code and temperature](plot_resp_code.png)
![Model responsivity against input power](plot_resp_power.png)
![Model noise and noise-equivalent power](plot_noise.png)

## Open items

Every locked row is met at the five corners, and signoff/pending holds only
the project's own rows: the stretch row offset_trimmed_stretch (0.25 mV, which
gates nothing) is missed at typical by one of the 40 mismatch runs, 0.2555 mV,
and the offset record above gives 0.256 mV as the worst over every corner; and
the specification's later parts are not built yet, a differential
cross-coupled detector pair and a multi-pixel column. parix_det, parix_gbias, parix_bias, parix_refs and
parix_cmp are not drawn, so every channel figure is on those schematics with
estimated wire loads. The redrawn parix_amp's n-well rows run the full width
of the cell while the PMOS rows above the cascodes fill about two thirds of
it, so about a fifth of its 57,328 µm² is empty well; compacting it is left
for the issue that draws the rest of the channel. ngspice has no periodic
noise analysis, so the comparator's noise during calibration is not
simulated.

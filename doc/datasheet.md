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
| ov2, ov1, ov0 | input | overdrive code, CMOS levels, about 36 mV a code from 54 mV at code 0 (typical); code 4 (about 200 mV) is the operating point |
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
is read by the trapezoidal rule at 0.5 ns steps in the keyed carrier's on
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

### Offset over mismatch at every corner

CI samples mismatch at typical only. The offset record ("Offset record",
`make offset-record` on 2026-12-24 at commit ba2430a, extracted core, with the
earlier 1/0.13 µm detector and bias core, not rerun since) runs the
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

### Pixel spread

A line of pixels needs no flat-field table only if one pixel's response is
close to the next one's. The replica record (``make replica-record``,
typical, the channel over the 20 fixed mismatch seeds) gives:

| Design | Commit | Code 4 σ/mean | Code 4 range | Code 0 σ/mean |
|---|---|---|---|---|
| before the levers (1/0.13 µm detector) | de64fc8 | 8.3% | 117.8 to 155.5 kV/W | 8.2% |
| landed (2/0.26 µm detector, bias levers) | 304c058 | 4.1% | 104.1 to 121.9 kV/W | 3.9% |

The project's row front_spread judges the front end's rectified drain level
over the same seeds, and reads 5.97% in the CI run of the table above
against its 3% goal, which
stays open. The Pixel spread record splits the rest: the bias core's single
reference HBT and the detector's own threshold are the largest terms.

![Spread over the 20 mismatch samples](plot_spread.png)

### Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| garbled_comparator | the comparator's output reaches the logic through an inverter | offset_trimmed_corners: all 10 runs give no offset, since the gain from the 1 mV step leaves its 90 to 110 window, and the measure says so |
| done_pulse | `done` falls one clock after it rises, so the half unit switches off again | sar_bench (18 of 18 cases fail) |
| detector_width_slip | the detector drawn 200 µm wide instead of 2 µm | model_nep (2158 pW/√Hz at typical against 150) |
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
n = 1.148, a readout gain of 99.76, an LSB of 0.412 mV at the input, a
closed-loop pole of 2.22 MHz and a white readout noise of 15.2 nV/√Hz with
its 1/f corner at 31.0 kHz, and the model agreed with the transistor channel
within 0.040 dB at typical, 0.045 dB at slow, 0.042 dB at fast, 0.025 dB at
slow_cold and 0.059 dB at fast_hot_low. Both channels are read by the same
deck, so they share its trapezoidal on window.

### Records

The records run on the model at typical, fitted at each temperature, and each
checks three points against the transistor channel (`make model-records`,
2026-12-23, extracted core). They ran before the readout was redrawn for
headroom, before the gate bias sank its PTAT share at the replica, before
the channel bench moved to the trapezoidal rule and before the detector
became 2/0.26 µm with its new code law, and have not been rerun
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
| parix_amp | 57,414 µm² | common-centroid input pair with dummies, unit arrays for the sources and sinks |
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
and run folders of the CI run named above, from the model's records, and
from the two replica records (the spread plot above).

![Responsivity over the corners](plot_resp_corners.png)
![Loop gain at typical](plot_loop.png)
![Offset before and after trim](plot_offset.png)
![Model responsivity against code and temperature](plot_resp_code.png)
![Model responsivity against input power](plot_resp_power.png)
![Model noise and noise-equivalent power](plot_noise.png)

## Open items

Every locked row is met at the five corners. signoff/pending holds the
project's own rows that are still missed. The figures below are from the
clean-clone CI run of deb4a14 that the results table names, on the drawn
core's extraction with the other cells on their schematics:

- front_spread, the front end's spread over the 20 fixed seeds, reads 5.97%
  against 3% (Pixel spread record).
- resp_flat_low_margin, every responsivity point within 1 dB of typical,
  reads 0.8825 at fast and 125 °C against 0.8913 (Flatness margin). The
  specification's ±1.5 dB row passes.
- The differential cross-coupled detector pair and the multi-pixel column,
  the specification's later parts, are not built yet.

The stretch row offset_trimmed_stretch is met in that run (0.227 mV over
the 40 mismatch runs at typical), but the offset record over every corner ran on
the earlier design (commit ba2430a) and has not been rerun. parix_det,
parix_gbias, parix_bias, parix_refs and parix_cmp are not drawn, so every
channel figure is on those schematics with estimated wire loads. About a
fifth of parix_amp's 57,414 µm² is empty n-well, since its well rows run the
full width of the cell. ngspice has no periodic noise analysis, so the
comparator's noise during calibration is not simulated.

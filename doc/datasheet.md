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

<!-- results: begin -->
<!-- results: end -->

### Offset over mismatch at every corner

CI samples mismatch at typical only. The offset record (doc/offset_record.rst,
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
| garbled_comparator | the comparator's output reaches the logic through an inverter | offset_trimmed_corners |
| done_pulse | `done` falls one clock after it rises, so the half unit switches off again | sar_bench (18 of 18 cases fail) |
| detector_width_slip | the detector drawn 100 µm wide instead of 1 µm | model_nep (589 pW/√Hz at typical) |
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
−30 dBm. At typical the fit gave n = 1.146, a readout gain of 99.81, an LSB of
0.411 mV at the input, a closed-loop pole of 1.89 MHz and a white readout noise
of 15.7 nV/√Hz with its 1/f corner at 32.7 kHz.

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
estimated wire loads. ngspice has no periodic noise analysis, so the
comparator's noise during calibration is not simulated.

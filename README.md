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
| parix_afe | spice/parix_channel.sp | the eight cells above, with wire loads between them |
| parix_channel | spice/parix_channel.sp | vdd vss rf ret out ov0 ov1 ov2 clk rst_n cal done |
| parix_sar | rtl/parix_sar.sv | clk rst_n cal cmp strobe t[5:0] done |

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit
b516b8c (`signoff run signoff/parix.toml`, 2026-12-23). parix_amp, parix_fb and
parix_dac are simulated on their capacitance-only extraction, and the other
cells on their schematics with estimated wire loads; signoff's row lines say
"on the schematic" for every channel row for that reason. Each figure is the
worst over the corners that the row names, with the corner where it occurs:

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 °C | typical |
| slow | ss | 1.14 V | 125 °C | wcs |
| fast | ff | 1.26 V | −40 °C | bcs |
| slow_cold | ss | 1.14 V | −40 °C | wcs |
| fast_hot_low | ff | 1.14 V | 125 °C | bcs |

| Row | Limit | Figure | Where | Netlist of the core |
|---|---|---|---|---|
| resp_typical | ≥ 20 kV/W | 132.5 kV/W | typical | extracted |
| resp_typical_cold, resp_typical_hot | ≥ 20 kV/W | 139.6, 121.4 kV/W | typical at −40 and 125 °C | extracted |
| resp_slow, resp_slow_cold | ≥ 20 kV/W | 123.6, 143.9 kV/W | slow, slow_cold | extracted |
| resp_fast, resp_fast_hot | ≥ 20 kV/W | 133.6, 111.9 kV/W | fast, fast at 125 °C | extracted |
| resp_fast_hot_low | ≥ 20 kV/W | 113.0 kV/W | fast_hot_low | extracted |
| resp_flat_low, resp_flat_high | ≥ 0.8414, ≤ 1.1885 | 0.844, 1.086 | fast at 125 °C, slow_cold | extracted |
| offset_trimmed | ≤ 0.5 mV | 0.219 mV | typical, 20 samples, ±4 mV start | extracted |
| offset_trimmed_corners | ≤ 0.5 mV | 0.201 mV | slow, −4 mV start | extracted |
| offset_trimmed_stretch (stretch) | ≤ 0.25 mV | 0.219 mV | typical, 20 samples | extracted |
| offset_untrimmed (reported) | sigma | 0.295 mV | typical, 20 samples | extracted |
| trim_range | ≥ 10 mV | 12.46 mV | slow | extracted |
| noise_100k | ≤ 30 nV/√Hz | 23.8 nV/√Hz | slow | extracted |
| bandwidth | ≥ 500 kHz | 1234 kHz | slow | extracted |
| phase_margin | ≥ 55° | 70.1° | fast_hot_low | extracted |
| supply_power | ≤ 1.5 mW | 0.617 mW | typical | extracted |
| startup (2 µs ramp) | ≤ 20 µs | 4.93 µs | slow_cold | extracted |
| thz_responsivity (reported) | | 124.0 kV/W | typical, match inductor Q of 15 | none (detector alone) |
| model_agreement, sar_bench, sar_reset, flow_* | | not built | pending | |

The project's own rows in the same run:

| Row | Limit | Figure | Where |
|---|---|---|---|
| startup_slow_ramp (1 ms ramp) | ≤ 20 µs | 5.31 µs | slow_cold |
| startup_operating_point | ≤ 40% | 36.2% | fast_hot_low (amplifier bias 13.6 µA against 10 µA) |
| loop_gain_dc | ≥ 40 dB | 45.0 dB | fast_hot_low |
| offset_code_edge | ≤ 0.5 mV | 0.191 mV | typical, 3.779 and 3.819 mV start (codes 40 and 41) |

The planted faults are caught: the comparator output reaching the logic
through an inverter fails offset_trimmed_corners, and the feedback tap drawn
one unit along the divider's array fails LVS of parix_fb
(`signoff run signoff/parix_core.toml`).

The block configuration (`signoff run signoff/parix_blocks.toml`) holds each
cell to its budget in the plan, on schematics except the drawn core, and every
row of it is met at the five corners in the same CI run.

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
| parix_amp | 33,572 µm² | input pair as 16 fingers of 12.5 µm a device over two rows, AABB…BBAA with the rows swapped and a dummy finger at each end of a row; PMOS sources and NMOS sinks as unit arrays dealt in common centroid; NMOS cascodes and the top mirror interdigitated ABBA; Cc as cap_cmim | amp_gbw ≥ 60 MHz: 94.3 MHz at slow |
| parix_fb | 1,889 µm² | 105 rppd units in one row, R1 at the centre of R2's units, two dummies on the left and three on the right | fb_ratio 99 to 101: 100.0001 at every corner |
| parix_dac | 9,968 µm² | 89 PMOS units in a common-centroid core of 3 by 30, in a ring of dummy units, with a well-tie row across its middle | dac_full_scale 12.0 to 14.2 µA: 13.09 to 13.14 µA |

Areas are the bounding boxes that signoff reports. The pictures below are
rendered by KLayout from the built GDS (`make pictures`, layout/render.py):

![parix_amp](doc/layout_parix_amp.png)
![parix_fb](doc/layout_parix_fb.png)
![parix_dac](doc/layout_parix_dac.png)

## Build and check

```
make                 # netlists, search logic, layout, then the channel bench at typical
make check           # own tests, signoff run on each configuration in signoff/, then the pending list
make layout          # the drawn core into build/layout
make pictures        # the layout pictures in doc/
make crossings       # block, loop, noise and trim benches at the crossings that CI leaves out
make replica-record  # responsivity over the 20 mismatch seeds at overdrive codes 0 and 4
```

`make` builds the xschem netlists into build/xschem, compiles the search logic
for Icarus and for the Verilator cosimulation, draws the core and prints the
channel's responsivity at typical. `.ci/run` installs what the build uses and
calls `make check`, which runs the three configurations side by side and
prints each report whole.

## Records

Two records are too long for CI and are make targets, each written with its
command and date:

- Crossings: every block bench, and the channel's loop, noise and trim
  benches, at ss 1.26 V −40 °C with wcs passives, tt 1.20 V 27 °C and
  ss 1.14 V 125 °C with bcs passives, and ff 1.26 V −40 °C with wcs
  passives. Of 136 rows, four miss,
  and each stands in signoff/pending: refs_vcmp at ff_wcs (0.7355 V against
  0.735 V) and the amplifier bench's resting output at tt_bcs, ss_bcs and
  ff_wcs (0.834, 0.821 and 0.590 V against 0.6 to 0.8 V). The loop, noise and
  trim rows are met at every crossing.
- Replica record: the channel's responsivity at typical over the 20 fixed
  mismatch seeds. Sigma over mean is 7.5% at code 0 (mean 309.8 kV/W) and 9.1%
  at code 4 (mean 132.7 kV/W, 110.2 to 154.7 kV/W over the samples). A
  replica threshold error would spread code 0 five times as much as code 4
  in relative terms, which it does not, so other terms dominate the spread.

Both records ran on the drawn core as it stands, before the channel
configuration gained rshunt (Design failures, "The planted comparator fault
went uncaught at fast"). At fast, rshunt moved noise_100k by 0.001 nV/√Hz and
the trimmed offsets by under 0.002 mV.

## Sign-off

The project needs the `signoff` command, which judges every bench against the
locked limits in signoff/parix.limits.toml (a copy of the specification's
limits), the project's own block rows in signoff/parix_blocks.toml, and the
drawn core in signoff/parix_core.toml. Only a last line of SIGNOFF PASS is
signed off. A run ends SIGNOFF OPEN while items of signoff/pending are still
failing, and that list gives the reason for each.

In a configuration of kind models, signoff judges a row simulated on a
schematic as met, with a note. The model, the search logic's own bench and
reset test, its OpenROAD flow and the datasheet are not built yet and stand in
signoff/pending.

## Run times

Each bench's wall time for one ngspice run in the CI run above, where the
runs of all three configurations shared the 8 cores (the block and core
configurations at the lowest priority):

| Bench | Time per run | Runs in CI |
|---|---|---|
| channel | 189 s | 8 |
| cal | 76 s | 52, and 10 more for the planted fault |
| startup | 151 s | 5 |
| power | 64 s | 1 |
| trim | 31 s | 5 |
| loop | 12 s | 5 |
| noise | 9 s | 5 |
| thz | 1 s | 1 |

The whole of `.ci/run` on a clean clone took 1098 s (18 min 18 s) of wall time
and 144 CPU minutes on 8 cores. The channel configuration took 895 s for its
rows and 146 s for the planted fault. A channel run on the extracted core
takes about 40% longer than on the schematic, since Magic gives each finger a
device of its own (Design failures, "CI ran past its 30 minutes once the core
was extracted").

## Tools

The search logic runs in the channel through Verilator (`vlnggen` of ngspice)
rather than Icarus. The Icarus bridge of ngspice hung one channel run in three
(Design failures, "Search logic hung the channel run"). `make` compiles the
logic with Icarus as well, for the reset test that is still to come.

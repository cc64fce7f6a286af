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
doc/datasheet.md carries the same table with the operating conditions, the
planted faults, the model and the plots.

<!-- results: begin -->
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
| parix_amp | 57,328 µm² | input pair as 16 fingers of 15 µm a device over two rows, AABB…BBAA with the rows swapped and a dummy finger at each end of a row; PMOS sources and NMOS sinks as unit arrays dealt in common centroid; NMOS cascodes interdigitated ABBA; the top mirror's M9 and M10 interleaved on one rail segment; Cc as cap_cmim | amp_gbw ≥ 60 MHz: @@ampgbw@@ |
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
  over the samples). A replica threshold error would spread code 0 five times
  as much as code 4 in relative terms, which it does not, so other terms
  dominate the spread. It ran before the vcmp string changed and before the
  channel configuration gained rshunt, which moved noise_100k by 0.001 nV/√Hz
  and the trimmed offsets by under 0.002 mV at fast.
- Offset record (doc/offset_record.rst, ``make offset-record``,
  2026-12-24, commit ba2430a): the calibration over the 20 fixed mismatch
  seeds from −4 and +4 mV at each of the five corners, extracted core. The
  worst trimmed offset is 0.256 mV (typical, seed 2 from +4 mV), 0.213 to
  0.249 mV at the other corners, so every one of the 200 runs meets the
  0.5 mV row and one misses the 0.25 mV stretch row; sigma before trim is
  0.247 to 0.292 mV.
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

<!-- times: begin -->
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

Flatness margin
===============

The detector is an unbiased NMOS fed at its source by the 92 Ω antenna, and
the gate bias holds VG − Vth at a coded overdrive, so the rectified level
Ua²/(4(VG − Vth)) should hold over PVT. The specification's row takes eight
responsivity points (typical at 27, −40 and 125 °C, slow, slow_cold, fast,
fast at 125 °C and fast_hot_low) within ±1.5 dB of typical. Our own goal is
±1.0 dB, 0.8913 to 1.1220 of typical, so that the row keeps 0.5 dB of margin.
With the 1/0.13 µm detector the channel read 0.8536 at fast and 125 °C, so
the goal was missed by 0.38 dB.

We split the response into its terms first, and looked for the margin in
them. The detector and its replica units are now 2/0.26 µm, which takes the
worst point to 0.8817 (−1.09 dB). The goal is still missed by 0.09 dB and
stays pending.

Split
-----

``scripts/flatness_split.tcl`` runs each bench at the eight points and prints
each term against its typical value. A term's product with the others is the
response of the front end, and the readout term takes it to the channel.

- Intrinsic: the drain step with the carrier's full 27.13 mV on ``rf`` from an
  ideal source, the drain grounded by 50 pF more (0.4% of the carrier left on
  it) and ``ret`` ideal, at 200 mV above the detector's PSP threshold
  (benches/blocks/det_split.sp).
- Drain: the same step with the drain loaded as in the detector bench (its
  8.1 pF cmim and 6.5 pF of amplifier input) over the intrinsic step.
- Source divider: the detector bench's step, with the 92 Ω antenna, over the
  step from the ideal source. It agrees with (rch/(rch + 92))² from
  ``rch_kohm`` within 0.02%.
- ``ret``: the detector bench's step with ``ret`` behind 730 Ω (the bottom
  resistor of parix_refs) and its nine 1.35 pF cmim units, over the step with
  ``ret`` ideal.
- Overdrive: (Vov/200 mV)^x, with Vov from the gate-bias bench at code 4 and x
  = d ln(step)/d ln(Vov) from the split bench at 200 and 210 mV (−0.79 to −0.88
  for 1/0.13 µm, −0.83 to −0.98 for 2/0.26 µm).
- Front end: the front-end bench's rectified drain level at −30 dBm
  (benches/front.sp). Residual is the front end over the product of the five
  terms above, which holds the readout's load on the drain and the real
  ``ret``.
- Readout: the channel's responsivity over the front end's level.

The base table below is from ``tclsh scripts/flatness_split.tcl -netlists DIR
-channel``, with DIR holding netlists of the landed schematics, and the
chosen design's table from ``tclsh scripts/flatness_split.tcl`` on this
tree's netlists. The script calls ``signoff sim`` with ``--corner C --at temp=T --samples
0`` on copies of signoff/parix_blocks.toml (benches split and gbias) and
signoff/parix.toml (benches front and channel), schematic netlists except the
drawn parix_amp, parix_fb and parix_dac. The front-end bench stepped at 0.5 ns
in both (Design failures, "The front-end bench's step misread a longer
detector").

Each term over its typical value, 1/0.13 µm detector (netlists of the landed
schematics). At typical the step is 1.384 mV intrinsic, the front end reads
1347.7 µV and the channel 133.55 kV/W.

====================  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========
Point                 Intrinsic  Drain      Source     ret        Overdrive  Product    Front end  Residual   Readout    Channel
====================  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========
typical               1.0000     1.0000     1.0000     1.0000     1.0000     1.0000     1.0000     1.0000     1.0000     1.0000
typical, −40 °C       1.0735     1.0000     1.0001     1.0001     0.9880     1.0608     1.0602     0.9994     1.0003     1.0605
typical, 125 °C       0.8955     1.0000     1.0056     1.0006     1.0041     0.9048     0.9066     1.0020     0.9970     0.9039
slow, 125 °C          0.9161     1.0000     1.0070     1.0014     1.0054     0.9287     0.9321     1.0036     0.9964     0.9288
slow_cold, −40 °C     1.0897     1.0001     1.0006     1.0009     0.9773     1.0667     1.0664     0.9998     1.0006     1.0671
fast, −40 °C          1.0600     0.9999     0.9987     0.9990     0.9626     1.0179     1.0119     0.9941     1.0021     1.0141
fast, 125 °C          0.8781     1.0000     1.0045     0.9996     0.9717     0.8567     0.8544     0.9974     0.9991     0.8536
fast_hot_low, 125 °C  0.8781     1.0000     1.0045     0.9996     0.9846     0.8680     0.8676     0.9995     0.9975     0.8654
====================  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========

Only the intrinsic and overdrive terms move by more than 0.7% at any point.
At fast and 125 °C the detector loses 1.13 dB by itself at a fixed overdrive,
the source divider gives back 0.04 dB because the channel resistance rises
with temperature, and the overdrive takes 0.25 dB because the gate bias sits
3.5% higher there than at typical (202.15 against 195.3 mV). The drain,
``ret``, residual and readout terms are each under 0.03 dB there.

Levers
------

- Detector length. At the same W/L the detector's own step falls less with
  temperature (detector bench, fast at 125 °C over typical, 200 mV fixed:
  0.882 for 1/0.13 µm, 0.909 for 1.5/0.195 µm, 0.928 for 2/0.26 µm and 0.950
  for 3/0.39 µm). The longer channel's resistance also moves more with
  temperature (1.84 to 3.28 kΩ from −40 to 125 °C at typical for 2/0.26 µm,
  against 3.50 to 3.92 kΩ for 1/0.13 µm), so the source divider helps
  more at hot.
- Replica count, PTAT share and offset units. A longer replica's VGS − Vth
  grows with temperature and with process, so the ladder needs less PTAT
  share (MPP and MPPS) and more offset units. The count of units moves the
  law over temperature but not the spread between fast and slow, which sets
  how long the detector can be (Design failures, "A longer replica spread the
  overdrive over process").
- ``ret`` decoupling. A smaller cmim on ``ret`` puts a reactance in series
  with the antenna that divides more where the channel resistance is low. With
  one 1.35 pF unit and the 2/0.26 µm detector the step at fast and 125 °C
  rose from 0.928 to 0.976 of typical (a copy of the split bench's ``ret``
  run with one cmim, under build/), but the step at typical fell by 23% and
  ``ret`` then carries 17% of the carrier. Parix architecture, "Signal path
  and levels", keeps the ``ret`` decoupling at 10 pF or more with a
  reactance under 10% of the channel resistance, so we did not use it.
- Drain decoupling. The square law gives a step proportional to 1 − k² for
  a drain carrier k times the source carrier, whatever its phase, and
  det_drain_carrier holds k under 0.1. The drain term is under 0.06% at every
  point, so nothing is left to take.
- Readout gain. Its term is within 0.4% of typical at every point. A gain
  that rose 4% from 27 to 125 °C would move the trim centre (vcmp/100) by
  about 0.28 mV, over the 0.25 mV drift budget, so we did not try it.

Attempts
--------

Each attempt changes the detector MD and the replica units XMR together (same
W and L), the count of replica units, the PTAT share (MPP and MPPS in
parix_bias, same width) and the offset units under the ladder (RO in series,
ROH in parallel). The screening figure is the front end at the eight points,
each over typical. The variants were netlist copies under build/, and the
chosen one was then drawn in the schematics and confirmed on the channel.

======  =========  =====  ========  ============  ==========  =============
Design  W/L (µm)   Units  MPP (µm)  Offset units  Detector    Replica units
                                                  (µm²)       (µm²)
======  =========  =====  ========  ============  ==========  =============
Base    1/0.13     4      2.65      3.5           0.13        0.52
1       1.5/0.195  4      2.2       5             0.29        1.17
2       2/0.26     8      2.0       8.25          0.52        4.16
3       2/0.26     4      1.6       7.25          0.52        2.08
4       3/0.39     6      1.6       8.33          1.17        7.02
======  =========  =====  ========  ============  ==========  =============

======  =================================  ============  ============  ============  ========
Design  gbias_overdrive (mV) at typical,   det_channel   noise_100k    Noise at      300 GHz
        slow, slow_cold, fast and          (kΩ)          at slow       typical       (kV/W)
        fast_hot_low                                     (nV/√Hz)      (nV/√Hz)
======  =================================  ============  ============  ============  ========
Base    195.3, 193.9, 200.7, 204.2, 198.9  3.41 to 4.04  23.38         19.32         124.0
1       194.4, 193.1, 194.4, 202.2, 204.0  2.18 to 3.52  23.08         18.87         96.4
2       196.7, 193.0, 197.3, 205.7, 206.1  1.79 to 3.39  23.01         18.71         78.4
3       197.1, 193.2, 196.8, 206.2, 205.9  1.79 to 3.39  22.99         18.69         78.4
4       195.9, 191.7, 194.6, 204.4, 206.8  1.49 to 3.32  22.97         18.59         53.8
======  =================================  ============  ============  ============  ========

The front end at the eight points, each over typical, is from a copy of
benches/front.sp at 0.5 ns steps (``signoff sim CONFIG front --samples 0
--corner C --at temp=T`` on configuration copies that point at the variant
netlists). The base column is from the split run above, and attempt 3's
channel is in the next section.

====================  ========  ========  ========  ========  ========
Point                 Base      1         2         3         4
====================  ========  ========  ========  ========  ========
typical (µV)          1347.7    1234.5    1168.5    1166.5    1123.3
typical, −40 °C       1.0602    1.0560    1.0328    1.0335    1.0142
typical, 125 °C       0.9066    0.9141    0.9380    0.9380    0.9542
slow, 125 °C          0.9321    0.9477    0.9744    0.9751    0.9946
slow_cold, −40 °C     1.0664    1.0787    1.0588    1.0634    1.0487
fast, −40 °C          1.0119    1.0012    0.9765    0.9761    0.9581
fast, 125 °C          0.8544    0.8609    0.8806    0.8852    0.8985
fast_hot_low, 125 °C  0.8676    0.8706    0.8911    0.8935    0.9060
====================  ========  ========  ========  ========  ========

The overdrive figures are from the gbias bench of signoff/parix_blocks.toml
at the five corners (row 192 to 208 mV), det_channel from its det bench at
the five corners (row 1.2 to 6 kΩ), each on configuration copies that point
at the variant netlists, the noise from ``signoff sim
signoff/parix.toml noise`` at slow (the row's corner, 30 nV/√Hz) and at
typical, and the 300 GHz estimate from the thz bench at typical. The active
area is W·L of the detector and of all replica units.

- Attempt 1 gains 0.07 dB at fast and 125 °C. Its replica is closer to the old
  one, so the overdrive still rises 6% at fast and hot.
- Attempt 2 runs eight units at a lower current density and reads 0.8806.
- Attempt 3 keeps four units and takes a smaller PTAT share, and reads
  0.8852 at the front end and 0.8817 on the channel. We chose it.
- Attempt 4 meets the goal at the front end (0.8985 at fast and 125 °C), but
  slow reads 191.7 mV, under the overdrive row's floor. Its overdrive at
  125 °C spreads by 15.1 mV between slow and fast_hot_low, against the row's
  16 mV. A wider MPP lifts both hot corners together (1.65 µm gives 194.1 and
  209.3 mV, 1.7 µm gives 196.6 and 211.9 mV), and so does half an offset unit
  more (193.3 and 208.4 mV at 8.5 units), so a 3/0.39 µm design would sit
  within about 0.5 mV of both ends of the row. We did not take it, and its
  channel was not run.

Chosen design
-------------

========================  =======================  ==========================
Device                    Before                   After
========================  =======================  ==========================
parix_det MD              w 1 µm, l 0.13 µm        w 2 µm, l 0.26 µm
parix_gbias MR[3:0]       w 1 µm, l 0.13 µm        w 2 µm, l 0.26 µm
parix_gbias RO            3 units in series        7 units in series
parix_gbias ROH           2 units in parallel      4 units in parallel
parix_bias MPP, MPPS      w 2.65 µm                w 1.6 µm
========================  =======================  ==========================

The ladder steps are unchanged, but igb is 4.48 µA at typical instead of
5.16 µA, so a code step is about 36 mV and codes 0 and 7 give 54.2 and
304.2 mV at typical (gbias bench), against 31.7 and 318.0 mV before. Only
code 4 has a row. The front-end bench now steps at 0.5 ns and the channel
bench places its corners every 0.5 ns in the on window, which costs about 50%
more time a channel run.

Channel at the eight points, ``signoff sim signoff/parix.toml channel
--samples 0 --corner C --at temp=T`` on netlists identical to this tree's,
schematic except the drawn cells:

====================  =========  ========
Point                 kV/W       Ratio
====================  =========  ========
typical               115.94     1.0000
typical, −40 °C       119.80     1.0333
typical, 125 °C       108.23     0.9335
slow, 125 °C          112.45     0.9699
slow_cold, −40 °C     123.30     1.0635
fast, −40 °C          113.30     0.9772
fast, 125 °C          102.23     0.8817
fast_hot_low, 125 °C  103.11     0.8893
====================  =========  ========

The low ratio is 0.8817 (−1.09 dB, fast at 125 °C) against the goal's
0.8913 and the specification's 0.8414, and the high ratio is 1.0635
(+0.53 dB, slow_cold) against 1.1220. Each channel point is within 0.6% of
the front end's ratio.

The split of the chosen design (``tclsh scripts/flatness_split.tcl``, the
schematics of this tree) shows where the margin came from. At fast and
125 °C the intrinsic term rose from 0.8781 to 0.9070 and the source divider
from 1.0045 to 1.0226, while the overdrive term fell from 0.9717 to 0.9545.

====================  =========  =========  =========  =========  =========  =========  =========  =========
Point                 Intrinsic  Drain      Source     ret        Overdrive  Product    Front end  Residual
====================  =========  =========  =========  =========  =========  =========  =========  =========
typical               1.0000     1.0000     1.0000     1.0000     1.0000     1.0000     1.0000     1.0000
typical, −40 °C       1.0699     0.9997     0.9819     0.9980     0.9885     1.0361     1.0335     0.9975
typical, 125 °C       0.9170     1.0003     1.0243     1.0025     0.9926     0.9349     0.9380     1.0034
slow, 125 °C          0.9262     1.0004     1.0259     1.0035     1.0155     0.9686     0.9751     1.0068
slow_cold, −40 °C     1.0779     0.9999     0.9843     0.9998     1.0017     1.0624     1.0634     1.0010
fast, −40 °C          1.0569     0.9994     0.9792     0.9955     0.9576     0.9861     0.9761     0.9899
fast, 125 °C          0.9070     1.0002     1.0226     1.0013     0.9545     0.8865     0.8852     0.9985
fast_hot_low, 125 °C  0.9070     1.0002     1.0226     1.0013     0.9627     0.8942     0.8935     0.9993
====================  =========  =========  =========  =========  =========  =========  =========  =========

Rows checked on the chosen design, schematic netlists except the drawn
parix_amp, parix_fb and parix_dac:

=======================  ===================  ===============  =======
Row                      Figure (worst)       Limit            Corners
=======================  ===================  ===============  =======
det_channel              1.787 to 3.386 kΩ    1.2 to 6 kΩ      five
det_drain_carrier        0.0338               at most 0.1      five
gbias_overdrive          193.19 to 206.15 mV  192 to 208 mV    five
gbias_headroom           392.7 mV             at least 150 mV  five
bias_settle              1.29 µs              at most 20 µs    five
bias_ir_flat             0.65%                at most 2%       five
bias_currents            36.29%               at most 40%      five
bias_supply              32.70 µA             at most 50 µA    five
refs_ret                 19.91 to 20.84 mV    19 to 21 mV      five
refs_vcmp                0.6775 to 0.7112 V   0.665 to 0.735   five
refs_current             39.52 µA             at most 40 µA    five
refs_noise               4.64 nV/√Hz          at most 5        five
offset_drift             0.137 mV             at most 0.25 mV  five
trim_range               12.37 mV             at least 10 mV   five
startup                  4.90 µs              at most 20 µs    five
startup_slow_ramp        5.5 µs               at most 20 µs    five
startup_operating_point  36.20%               at most 40%      five
noise_100k               22.99 nV/√Hz         at most 30       slow
model_agreement          0.040 dB             at most 1 dB     typical
model_nep                15.99 pW/√Hz         at most 150      typical
loop_gain_dc             45.37 dB             at least 40 dB   five
loop_gain_low            41.80 dB             at least 40 dB   five
loop_gain_high           45.42 dB             at least 40 dB   five
bandwidth                1436.9 kHz           at least 500     five
phase_margin             63.12°               at least 55°     five
readout_headroom_high    55.3 mV              at least 50 mV   five
readout_headroom_low     52.08 mV             at least 50 mV   five
supply_power             0.553 mW             at most 1.5 mW   typical
offset_trimmed_corners   0.166 mV             at most 0.5 mV   five
offset_code_edge         0.187 mV             at most 0.5 mV   typical
=======================  ===================  ===============  =======

The block rows are from ``signoff sim signoff/parix_blocks.toml BENCH`` (det,
gbias, bias, refs) and the channel rows from ``signoff sim
signoff/parix.toml BENCH`` (drift, trim, startup, noise at slow, model at
typical, loop, headroom, power, and cal with ``--samples 0``). The code edge
of offset_code_edge moved from 3.545–3.550 mV to 3.490–3.495 mV, and its two
cases were placed again either side of it (codes 40 and 41). With the
spread levers merged it sits between 3.495 and 3.500 mV, and the cases still
give codes 40 and 41. The rows over
the fixed mismatch seeds (offset_trimmed, the stretch row and front_spread),
the bias loop's phase margin, the search and flow rows and the drawn cells'
own rows were not rerun.

The planted detector fault was regenerated for the new width (200 µm instead
of 2 µm). On a patched copy of the tree, ``signoff sim signoff/parix.toml
model --corner typical`` read model_nep 2156 pW/√Hz against 150, so the row
still fails as it must.

With the spread levers
---------------------

The Pixel spread record's levers (the bias loop's input pair at 8/4 µm and
XQ3 as eight units on ``e2``) were merged with this design. In the
clean-clone CI run of commit c583dff the channel read:

====================  =========  ========
Point                 kV/W       Ratio
====================  =========  ========
typical               115.60     1.0000
typical, −40 °C       119.52     1.0339
typical, 125 °C       107.86     0.9331
slow, 125 °C          111.77     0.9669
slow_cold, −40 °C     122.86     1.0628
fast, −40 °C          113.14     0.9787
fast, 125 °C          102.05     0.8828
fast_hot_low, 125 °C  102.89     0.8901
====================  =========  ========

The low ratio is 0.8828 (−1.08 dB) against the goal's 0.8913, and the high
ratio 1.0628. gbias_overdrive reads 197.6, 194.5, 206.4, 197.5 and 206.4 mV
at typical, slow, fast, slow_cold and fast_hot_low in the same run.

Where the rest of the loss is
----------------------------

The overdrive term is what is left at fast. A copy of benches/blocks/gbias.sp
under build/ that also prints the ladder's drop (``vg`` − ``rep``) and the
replica's VGS less the detector's PSP threshold (``rep`` − ``ret`` − vth)
was run at the eight points on the merged schematics (with the spread levers
of the Pixel spread record), by ``signoff sim CONFIG BENCH --corner C --at
temp=T`` on a configuration copy that lists it:

====================  ==============  ============  =================
Point                 Overdrive (mV)  Ladder (mV)   Replica term (mV)
====================  ==============  ============  =================
typical               197.6           243.8         −46.2
typical, −40 °C       200.0           229.2         −29.2
typical, 125 °C       199.3           265.9         −66.6
slow, 125 °C          194.5           263.8         −69.3
slow_cold, −40 °C     197.5           227.0         −29.5
fast, −40 °C          206.4           231.4         −25.1
fast, 125 °C          208.4           267.8         −59.4
fast_hot_low, 125 °C  206.4           266.1         −59.8
====================  ==============  ============  =================

At the same temperature, fast against typical, the ladder moves by 1.9 to
2.2 mV and the replica term by 4.2 mV at −40 °C and 7.2 mV at 125 °C. The
replica's current (the ladder current less the sink's, from the same runs)
is 12% larger at fast, since it is a flat I·R current and the bcs rppd is
lower. In weak inversion that alone lifts its VGS by n·UT·ln(1.12), about
2.9 mV at −40 °C and 5.2 mV at 125 °C with n = 1.3, so it explains about
70% of the replica term (Design failures, "A longer replica spread the
overdrive over process"). The rest is not yet split. The replica is a
diode, so its VDS is its VGS (0.17 to 0.40 V) while the detector sits at
zero VDS, and drain-induced lowering of its threshold is one candidate that
no run has checked. A replica current that does not follow the resistor
corner would take most of this term out, and would also allow the longer
detector of attempt 4.

Open
----

- The 1 dB goal is missed by 0.08 dB: 0.8828 at fast and 125 °C and 0.8901
  at fast_hot_low in the CI run of c583dff, and 0.8825 at fast and 125 °C in
  that of deb4a14, with the amplifier's cascode row under a second tie
  strip. The high side (1.0628 and 1.0625 at slow_cold) meets it. It
  stands in signoff/pending after the four attempts above.
- A 3/0.39 µm detector meets the goal at the front end, but only with the
  overdrive at slow and fast_hot_low within about 0.5 mV of the row's two
  limits. Taking it needs a replica whose VGS − Vth spreads less between fast
  and slow at 125 °C (see above).
- The responsivity at typical falls from 133.4 to 115.6 kV/W, and the 300 GHz
  estimate from 124.0 to 78.4 kV/W, since the gate capacitance is four times
  larger.
- The model's code record was not rerun with the new ladder current. The
  replica record was (Pixel spread record).

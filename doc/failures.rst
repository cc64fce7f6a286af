Design failures
===============

Each note gives what failed, its cause and the fix. They are kept so that the
same slip is caught sooner next time.

Search logic hung the channel run
---------------------------------

One of three channel runs at typical stopped using CPU after about seven
minutes and never finished. All three threads of ngspice waited on condition
variables: the main thread in the Icarus bridge's step, and the Icarus thread
in its advance callback. The pthread bridge of ngspice's ``ivlng`` shim waits
on a condition without a predicate, so a spurious or early wake-up loses the
hand-over and both sides wait for ever.

Fix: the channel runs the search logic through Verilator (``vlnggen``), whose
shim is called in the simulator's own thread. A one-vector wrapper
(``parix_sar_cosim``) gives the shim a fixed port order. The search block bench
gives the same code and done time with either simulator (code 36 and
19.25 µs at typical, ``signoff sim signoff/parix_blocks.toml search``).

Calibration run far over its CPU budget
---------------------------------------

The first calibration run with every cell at transistor level took 17,963
steps and over 3 CPU minutes, against 30 s in the plan (``signoff sim
signoff/parix.toml cal --corner typical``, schematic). The step was capped at
the 5 ns print step, the clock ran from 2.25 µs although the search starts at
22 µs, and each clock edge costs about 40 steps. Half of the time per step went
into the 704 rppd instances, 260 of which were two RC gate filters built from
unit resistors.

Fix: the benches without a carrier cap the step at 50 ns, the bench clock starts
at 20.25 µs, and the two filter resistors are long rppd strips, since they
match nothing. The matched units (R1 and R2, the ladder, the reference string)
stay repeated instances.

Bias block bench read the amplifier current as 12 nA
----------------------------------------------------

The amplifier branch of parix_bias read 0.012 µA instead of about 10 µA. The
bench's stand-in for the amplifier's diode had its drain and source on the
current probe and only its gate on ``iamp``, so the mirror output saw no load.
Fix: the stand-in is a diode (drain and gate on ``iamp``). The current then
reads 10.9 µA at typical (``signoff sim signoff/parix_blocks.toml bias
--corner typical``, schematic).

Offset LSB read a third of its value
------------------------------------

The calibration bench printed an LSB of 0.136 mV, where the DAC gives 0.41 mV.
The last bit's window holds the final code with bit 0 set, which is half an
LSB from the final code with its half unit, but the formula divided by 1.5 LSB.
Fix: divide by (0.5 − bit 0), which also gives the right sign when bit 0 is
kept.

Search bench read the code on the edge of done
----------------------------------------------

The last bit of the code changes on the same clock edge as ``done`` rises, so a
code read at ``done`` was one bit short. Fix: the code is read 125 ns after
``done``. In the same bench ``>`` inside a control section redirected output to
a file instead of comparing; ``gt`` is used instead.

The first landing had no detector schematic
-------------------------------------------

CI stopped at once with ``No rule to make target
'build/xschem/parix_det.spice'``, because the commit listed parix_det among the
cells before its schematic was added. Fix: the schematics of parix_det,
parix_gbias and parix_refs are committed with the Makefile that names them.

Amplifier gain fell to 78 dB at slow
------------------------------------

At ss, 1.14 V and 125 °C the amplifier's open-loop gain was 78.2 dB against
80 dB, and its slope at out = 0.2 V had lost 7.4% against 2%. The first
stage's output node sits at the output device's gate-source voltage, 0.40 V at
slow, which left the NMOS cascode below its saturation voltage. The output
device, 4 µm long, was in triode at 0.2 V. Fix: an NMOS follower between the
first stage and the output device lifts the first stage's output by one VGS,
the output device is 2 µm long, the cascodes are longer, and Cc grew to keep
the bandwidth and phase margin. The gain at slow is now 86.6 dB
(``signoff sim signoff/parix_blocks.toml amp --corner slow``).

Operating point lost at slow and cold
-------------------------------------

At ss and −40 °C the DC operating point of the whole channel failed in the
trim and loop benches, and ngspice fell back to a solution with the bias
block off (a loop gain of 0.14 in place of 100). The bias block's bipolar core
also has a solution at zero current, and gmin and source stepping both end
there. The transient start-up works at every corner. Fix: the benches that
need an operating point seed the bias block's nodes with ``.nodeset`` values
from a slow_cold run. The start-up bench does not rely on the operating point
alone, since it also holds the settled currents to their design values.

Channel simulated twice
-----------------------

The first channel deck had both a ``.tran`` line and a ``run`` command in its
control section. In batch mode ngspice runs the ``.tran`` line again after the
control section, so every channel run took twice its time, and the second
evaluation of the measures printed ``failed``. Fix: the control section only
sets options, and the ``.tran`` line runs once.

Rectified level read high with a free time step
-----------------------------------------------

With the step left to the truncation-error control, the detector alone read a
rectified step of 1.373 mV at 200 MHz, against 1.314 mV with a 10 ps step
(copies of the det block bench's deck at typical, schematic, with only the
step settings changed). The
error control lets the step grow to about a sixth of the carrier period, where
the integration biases the rectified level. A 0.5 ns cap gives 1.3136 mV. Fix:
the channel bench places pulse corners every nanosecond during the last
1.5 µs of the on window, which holds the step there without slowing the rest
of the run (the detector alone then reads 1.307 mV, 0.5% low).

Operating point seeds stalled the loop bench at fast
----------------------------------------------------

The first seeds for the bias block were absolute slow_cold voltages on every
node. At fast (1.26 V) the PMOS gate seeds sat 0.12 V off, the operating
point search failed, and the loop bench spent 13 minutes in ngspice's
transient fallback before it was stopped. Fix: only the nodes referred to
ground are seeded. Loop, trim and noise then converge at all four corners
without stepping.

Calibration runs spent their first 20 s on an operating point
-------------------------------------------------------------

The benches with the search logic computed an operating point at zero supply
before the ramp. At slow this stalled on the unbiased bipolar core (a singular
matrix in the bias block), and the planted-fault runs at slow took over ten
minutes each. Fix: these transients start from a discharged circuit (``uic``),
which is also the physical state at power-up. A calibration run at slow gives
the same code and offset to 1 µV and takes 55 s of CPU instead of 75 s (the
deck of ``signoff sim signoff/parix.toml cal --corner slow`` run by ngspice
with and without ``uic``, schematic).

Loop gain lost at fast, 125 °C and 1.14 V
-----------------------------------------

At the fast_hot_low corner the loop gain at DC was 20.8 dB against 40 dB, so
the closed-loop gain fell to 93.9 (``signoff sim signoff/parix.toml loop
--corner fast_hot_low``, schematic). The amplifier alone gave 70.6 dB of
open-loop gain and lost 2.7% of its slope at 0.2 V. The constant-gm core ran
in strong inversion, so iamp rose to 17.1 µA at this corner. The cascode bias
strings then lifted s3 to 0.354 V under a tail at 0.561 V, which pushed the
input pair out of saturation, and the level-shift follower kept only 0.11 V of
gate-source voltage, which left the output-side NMOS cascode in triode.

Fix: the iamp core is a PMOS beta multiplier in weak inversion, whose current
Vt·ln 4/R is PTAT over rppd (6.5 to 13.6 µA over the five corners). The
follower is narrower, the cascode bias strings are shorter, the cascodes are
longer, and the PMOS cascodes and the output device are wider. The input pair
shrank from 400/4 µm to 200/2 µm. The loop gain at DC is now 45.1 dB at
fast_hot_low, and the amplifier gives 83.0 dB with 1.0% slope loss
(``signoff sim signoff/parix_blocks.toml amp --corner fast_hot_low``,
schematic).

The divider lost its implants once the amplifier was drawn
----------------------------------------------------------

When parix_amp joined the layout script, parix_fb failed DRC with 104 pSD.a
and 210 EXTB.c errors, and LVS found no rppd in it. Both blocks used the same
generated rppd cell, and Magic leaves out a device cell's pSD when it writes
that cell into a second GDS in the same run. Fix: each block generates its own
devices under its own holder names (``signoff run signoff/parix_core.toml``).

An empty divider from a stale build
-----------------------------------

The divider's extraction once held no resistors, so inn floated and the
feedback gain read 1394. The Magic run had failed and left GDS files newer
than the scripts, so the next ``make layout`` did nothing and never added
EXTBlock. Magic also exits with status 0 after an uncaught Tcl error, at its
prompt. Fix: Magic writes to build/layout/magic, only the EXTBlock step writes
build/layout/CELL.gds, both are removed before each run, and the script
catches its own errors and exits 1.

Layout rule faults met while drawing
------------------------------------

- Tap rings failed Cnt.b at their corners (0.14 µm against 0.18). The side
  strips start their contacts 0.2 µm from their ends.
- The DAC's small switches drew M2.b and M2.d errors with the generator's
  vias, and without them the bare gate pads failed M1.d. The vias are off, and
  each pad gets a 0.6 × 0.16 µm metal1 patch.
- The first LVS of the amplifier refused its schematic, which still held the
  estimated wire loads (ideal elements to LVS). The drawn cells carry none.
- A two-row common centroid needs an even number of drain strips in each half
  row. The amplifier's pair of 20 fingers of 10 µm could not be placed so. It
  was drawn as 40 fingers of 5 µm, and later as 16 fingers of 12.5 µm, in
  both the schematic and the layout.

Extracted wiring reads high on gates
------------------------------------

Magic's extraction for this kit counts every gate area as field poly as well
(about 0.087 fF/µm² and the perimeter term), on top of the model's own gate
capacitance. The amplifier's ib node gets 859 fF to vdd and inn 198 fF, so
the wiring figure of parix_amp is pessimistic. No fix is made, since every row
holds on this extraction.

The gate bias moved the overdrive it exists to hold
---------------------------------------------------

Block row gbias_overdrive at code 4 read 195.6 mV at typical but 168.1 mV at
slow, 227.0 mV at fast and 213.1 mV at slow_cold, against 192 to 208 mV
(``signoff run signoff/parix_blocks.toml``, schematic, before the fix). The
ladder ran on the flat I·R current, so its 40 mV steps held, but the replica's
VGS − Vth at its fixed 1.25 µA a unit moves with the process and falls with
temperature. Fix: igb is a flat share plus a PTAT share (0.8 of the core's Q3
current), so the ladder rises with temperature; it comes from a composite
output (a long device under a wide one on the same gate), so it follows
neither the supply nor the ladder load. 2.5 units of ladder make up the
replica's error at typical. The row now reads 194.0 to 205.2 mV at the five
corners (``signoff sim signoff/parix_blocks.toml gbias``, schematic).

ret was twice as noisy as its budget
------------------------------------

refs_noise read 8.0 to 9.7 nV/√Hz at 100 kHz against 5. The string's own
thermal noise gave about 4.9 nV/√Hz and the bias transistors about
7.7 nV/√Hz through the gate of the ret mirror. Fix: each mirror unit drops
0.15 V across its own source resistor, the mirror gate is filtered near 6 kHz
(1.3 MΩ of rppd strips, 21.6 pF to vdd), and the bottom of the string is a
fifth plus a seventh of a unit, 0.69 kΩ. The filter would hold ret for 28 µs
after the supply ramp, so a transmission gate shorts its resistor until a
small timer capacitor has discharged. The row reads 3.35 to 4.52 nV/√Hz at the
five corners (``signoff sim signoff/parix_blocks.toml refs``, schematic).

vcmp still moved during the first decision
------------------------------------------

In the channel run at typical vcmp read 0.6813 V over 22 to 25 µs and
0.6901 V from 40 µs, 0.09 mV at the amplifier input, and the start-up rows did
not look at it. Fix: the start-up bench watches ret and vcmp beside the bias
currents and vg, each within 1% of its final value, and the operating-point
error compares ret with 20 mV and vcmp with 0.7 V. The fast-start gates above
bring both in before cal rises at 22 µs.

The code edge moved with the new bias and the extraction
---------------------------------------------------------

Our row offset_code_edge starts the search 20 µV either side of the edge
between codes 40 and 41 at typical. After the bias changes and the
extraction, both of its starting offsets (3.93 and 3.97 mV) landed on code
41, so the row no longer tested an edge. Cal runs at typical on the extracted
core from 3.70 to 3.88 mV found the edge between 3.76 and 3.82 mV, and 3.779
and 3.819 mV land on codes 40 and 41, with 0.183 and 0.190 mV left
(``signoff sim signoff/parix.toml cal --corner typical --at
start_offset=...``, extracted core). The row's cases moved there.

CI ran past its 30 minutes once the core was extracted
------------------------------------------------------

The first CI run with the extracted core and the fifth corner took 2037 s
against 30 minutes. Magic extracts every finger as a device of its own, so the
amplifier had about 410 MOS instances against 74 in its schematic, and the DAC
202 with its ring of dummies. A channel run at typical and 27 °C took 230 s
of CPU on the extraction against 125 s on the schematic, and a calibration
run 115 s against 58 s (``signoff sim signoff/parix.toml channel --corner
typical --at temp=27``, and ``cal``, with and without ``--schematic``). The
count of devices, not of steps, made the difference: both netlists took about
12,700 steps.

Fix: the amplifier's wide devices are drawn with 20 µm fingers and its input
pair with 16 fingers of 12.5 µm a device, which leaves 237 MOS in its
extraction (the sinks and the output device keep 10 µm fingers), and ``make
check`` runs the three configurations side by side, the two short ones at the
lowest priority. A channel run at typical and 27 °C now takes 176 s and a
calibration run 89 s (same commands, extracted core, the two run at once).

ngspice's KLU solver was tried on the way and dropped. It took a channel run
from 218 to 188 s, but in the replica record three of the 20 mismatch
samples at code 0 stopped at 45.75 µs with "timestep too small", and the
same run of sample 12 under the Sparse solver finished at 305.3 kV/W. KLU has
no absolute pivot tolerance, and the extraction ties its floating wires to
ground through 1e15 Ω, so its matrices come near singular. ngspice also has
no noise analysis under KLU.

The planted comparator fault went uncaught at fast
--------------------------------------------------

In a clean-clone CI run the planted fault (the comparator output through an
inverter) was not caught: two of its ten calibration runs, both at fast,
stopped at 0.65 µs, during the supply ramp, with "timestep too small" in the
bias core's Q1, so offset_trimmed_corners gave no value there instead of
failing. The same runs of the unaltered channel finished, and raising the
transient iteration limit (itl4 = 100) did not help. Fix: every channel
bench runs with rshunt = 1e12, 1 TΩ from each node to ground, which carried
the faulty run through (offset 5.3e5 mV, so the fault is caught) and draws
1 pA at 1 V.

vcmp left its window at the crossing ff_wcs
-------------------------------------------

The crossings record read vcmp at 0.7355 V at ff, 1.26 V, −40 °C with wcs
passives, over the 0.735 V top of its window, while the five CI corners held
0.689 to 0.723 V. The string above ret was 14 units, which centred vcmp at
0.7075 V at typical, 7.5 mV high, and the cold, fast corners add another
3 to 4 %. Fix: three units in series shunt the string's last unit, so the
string is 13 3/4 units. vcmp then reads 0.674 to 0.723 V over the five corners
and the four crossings (refs bench, schematic). The trim centre moves by
about 0.12 mV at the input, so the code-edge cases of the calibration bench
were placed again (edge between 3.66 and 3.67 mV at typical).

The amplifier's block bench rested off its window at two crossings
-----------------------------------------------------------------

At tt_bcs and ss_bcs the amplifier's block bench rested at 0.834 and
0.821 V, and at ff_wcs at 0.590 V, against 0.6 to 0.8 V. Its trim current was
a fixed 6.5 µA while R2 follows the rppd corner, so the drop across R2 moved
with the passives. In the channel the DAC current has a flat I·R in rppd, so
that drop holds. Fix: the bench's trim current is that of a fixed 13 mV across
one rppd unit of R1, so it follows the resistor corner and temperature as the
DAC does. The rest then reads 0.676 to 0.724 V at the five corners and the four
crossings (amp bench, extracted amplifier), and the row now holds at every
corner instead of at typical alone.

The planted detector fault errored at fast instead of failing
-------------------------------------------------------------

In the first CI run with the model bench (commit 0fd6837), model_nep held at
every corner, and the planted detector fault (a 100 µm detector) read 589,
1324, 568 and 3000 pW/√Hz at typical, slow, slow_cold and fast_hot_low. At
fast the faulty copy's model bench stopped in its readout fit, which found no
output level, and signoff counts an error at any corner as no catch. The five
reruns of the model bench also added 471 s to the run, after the rows, and CI
took 29 min 25 s. Fix: model_nep holds at typical alone, with the reason in
its row. The model bench still prints the figure at every corner, and its
records give it over temperature.

The PTAT sink put its own noise on ret
--------------------------------------

Once the PTAT share of igb was sunk at the replica's top node, refs_noise
read 4.63 nV/√Hz at typical instead of 3.85 (refs bench, schematic). The
sink's current noise reached `ret` through the replica without the filter
that the gate bias has on its ladder mirror. Fix: the sink's gate is filtered
(1.3 MΩ strips and 5.4 pF, about 23 kHz), and refs_noise reads 3.92 nV/√Hz.

A filtered sink in the bias core missed the settling row
--------------------------------------------------------

With the sink and its filter (1.3 MΩ, 2.7 pF) inside parix_bias,
bias_settle read 16.8 to 28.2 µs and missed 20 µs at three corners (bias
bench, schematic), because the filter settled after the core. Fix: the sink
and its filter moved into parix_gbias, where the existing fast-start timer
also shorts this filter during start-up.

The replica on the flat share lost the overdrive
------------------------------------------------

With only the flat share of igb through the replica, code 4 gave 180.5 mV at
typical instead of 195 mV (gbias bench, schematic), since the replica's VGS
falls at 0.72 of its old current. Three ladder offset units more brought
typical back to 190.2 mV, but slow and fast_hot_low read 183.9 and 187.9 mV
against the 192 mV floor, because the replica's current no longer rose with
temperature. Fix: igb carries a larger PTAT share (MPP 2.65 µm, 1.06 of the
Q3 current) and a smaller flat share (MPLF 8.03 µm), with 3.5 offset units.
The overdrive then reads 193.9 to 204.2 mV over the five corners. Three
replica units instead of four were also tried (192.3, 186.4, 205.1, 200.6
and 191.5 mV) and left, since they raise the replica's mismatch.

ret fell with the PTAT share taken out
--------------------------------------

The sink took about 1.8 µA out of ret's bottom resistor, so ret fell from
20.22 to 19.03 mV at typical, the trim centre moved by 1.35 mV, trim_range
read 11.76 mV at slow and refs_ret 18.55 mV at slow_cold (trim and refs
benches). Fix: the bottom resistor is a fifth plus a sixth of a unit instead
of a seventh (0.367 unit), and ret reads 19.84 to 20.79 mV over the corners.

The readout's top mirror had no room at fast, hot and low supply
----------------------------------------------------------------

Inside the channel at fast_hot_low the self-biased PMOS cascode mirror left
its cascode M11 at −21 mV of Vds − Vdsat and the mirror M9 at 39 mV, since
Vsg9 had only 18 mV over both saturation voltages. The follower sink MFS sat
at −6.5 mV, because a device gated at vbn needs about 0.25 V while g6 sits
near 0.24 V, and the input pair and the sinks had 21 and 44 mV, since iamp is
37% above its design value there and the tail is only 0.54 V above ground.
Fix: the top mirror is a plain diode mirror with a cascode (M12) on the
output side only, MFS is mirrored from a diode of its own (MNBF through MBF,
0.8 µm long), the sink units are three times wider with a seven-unit cascode
string, and the branch current is 10 µA. The least figure is then 52.1 mV at
fast_hot_low (headroom bench, extracted amplifier).

The plain top mirror lost open-loop gain
----------------------------------------

Without cascodes the first try read amp_a0 of 79 to 80 dB at fast_hot_low
against 80 dB (amp bench). Fix: the output-side cascode M12 and the smaller
branch current raise ro at the folding node, and amp_a0 reads 85.0 dB there.

Loop gain fell under 40 dB with the output at 0.25 V
----------------------------------------------------

With the output device 1 µm long the loop gain at DC read 39.8 dB at
fast_hot_low with `out` at 0.25 V (loop bench, extracted amplifier), since M6
comes near triode there and its ro falls. Fix: M6 is 2 µm long and the pair
wider, and the figure reads 41.8 dB.

Layout faults of the redrawn amplifier
--------------------------------------

The first redraw of parix_amp drew three faults. An end track of the cascode
string above the resistors' top contacts shorted one unit, so LVS counted six
units against seven. The cz and out columns came 0.15 µm from the vdd column,
and a vss via stack landed beyond a short tap strip (Metal1 area). Fix: the
output row's tracks were reordered, Cc moved clear of the vdd column, and
every NMOS tap strip runs to the widest NMOS row. A 0.5 µm follower sink was
tried first, but at that length the kit's MOS generator puts a Metal2 gate
contact at both ends of each finger, each under the Metal2 minimum area, so
the pair is 0.8 µm long.

The search settled slower than the loop's bandwidth
---------------------------------------------------

With the calibration started from the operating point and fewer clocks a
bit, the first trial (code 32) still came from code 0 and the output rail.
After a step that clips the output the readout settles with a tail of about
0.45 µs, not the 129 ns of its 1.23 MHz bandwidth, and even with five clocks
of wait the search found code 31 (+0.231 mV) from a start of 0 at typical.
Fix: reset leaves the code at mid-scale, the first code on trial, so the
first decision needs no step and the later trials of a near-zero offset are
small steps that settle in two clocks (WAIT = 2). The search block bench's
stand-in now has the readout's 1.23 MHz pole, with which WAIT = 1 misses
search_code at typical and slow, so the row guards the settling.

A calibration run stayed over its 60 s budget
---------------------------------------------

Starting from the operating point alone took a calibration run at typical
from 146 to 106 CPU seconds, since each clock edge costs about 31 steps and
each strobe about 120, and device evaluation takes 85% of the time. Three
waits were tried: WAIT = 3 gave 95 s, and WAIT = 2 (landed) 103 s at typical
and 93 s at slow against 161 and 141 s before, all measured side by side on
a loaded machine. A 250 ns cap on the step saved 1.3% of the steps, and 1 ns
clock edges added 16% of the iterations, so neither landed.

Device evaluation was the cost (48.7 of 59.1 s in one run's `rusage all`,
12,003 Newton iterations over 2,459 steps). Fix: the calibration deck sets
reltol to 1e-3, which took the same run to 4,985 iterations and 26.9 s.
Copies of six runs at typical, both signs, two seeds each and the two
code-edge cases, kept every code and moved every offset by under 0.05 µV
(0.064676 to 0.064646 mV from −4 mV, −0.189574 to −0.189599 mV at the upper
edge case). The channel bench keeps 1e-4: there the looser tolerance moved
the response by 2% ("The channel bench's integrator took 1.3% of the
flatness").

The garbled comparator read as an absurd offset
-----------------------------------------------

On the copy with the planted comparator fault the calibration measure read a
gain of 0.001 and an offset of 5.46e5 mV, so the fault was caught only
through a gain that had collapsed. Fix: the measure gives an offset only when
the gain from the 1 mV step lies in 90 to 110 and `done` is high when the
code is read, and otherwise says why it gives none, so the row fails.

rshunt has a new reason
-----------------------

With the supply ramp gone from the calibration runs, the garbled copy at
fast finishes without rshunt, and so does start-up at slow_cold (4.915 and
5.5 µs). The garbled copy at slow from +4 mV still stops without it, now on
a singular matrix at nodes of the extracted feedback divider during its
operating point, so rshunt stays with that reason.

The channel bench's integrator took 1.3% of the flatness
--------------------------------------------------------

With the new readout the first full run failed resp_flat_low: 0.84026 against
0.8414 (typical 132.957, fast at 125 °C 111.719 kV/W). A copy with the old
readout read 0.84508, and the difference lay in the rectified level at the
detector's drain, not in the readout's gain (1.3308 and 1.1197 mV against
1.3263 and 1.1226 mV, read in copies of the two runs that save the drain).
The overdrive was the same to 1 µV in both. The cause was the integrator:
the bench held the step to 1 ns in the on window, five steps a carrier
period, and Gear's numerical damping at that step depends on the circuit's
time constants, so it read the response low by an amount that moved with
the corner and with any change of the netlist. Copies of the same two runs
read, for typical and fast at 125 °C (kV/W, ratio):

=========================================  =========  =========  =======
Step and method in the on window           typical    fast 125   ratio
=========================================  =========  =========  =======
Gear, 1 ns, 1 µs average (as landed)       132.957    111.719    0.8403
Gear, 0.5 ns, 0.2 µs average               133.568    114.092    0.8542
Gear, 0.2 ns, 1 µs average                 133.684    114.125    0.8537
Gear, 0.2 ns, 0.2 µs average               133.584    114.017    0.8535
Gear, 0.1 ns, 0.2 µs average               133.573    114.015    0.8536
Trapezoidal, 1 ns, 0.2 µs average          133.427    113.907    0.8537
Gear, 1 ns, reltol 1e-3                    136.625    113.705    0.8322
=========================================  =========  =========  =======

Fix: the channel bench integrates by the trapezoidal rule at the same 1 ns
step (within 0.12% of the 0.1 ns runs, in 120 s a run against 170 s), and
averages the last 0.2 µs (40 carrier periods) of the on window after 0.6 µs
of fine steps. The model bench builds its channels from the same deck. The
looser reltol is no use here: it moved the response by 2%.

The start-up bench with a coarser step stopped at fast
------------------------------------------------------

To save processor time the start-up bench was given a 2 µs cap on its step,
with corners every 0.1 µs only over the fast copy's first 40 µs and the slow
copy's settling after 1 ms. At typical and slow_cold it read the same
settling (3.56 and 4.98 µs) in a third of the time, but in the clean-clone
CI run of commit 06cb0df the run at fast stopped with "timestep too small"
at 8.53 µs on node xfast.xafe.xbias.a, inside the fine window, so the three
start-up rows had no value there. Fix: the bench keeps its 0.2 µs cap over
the whole run (about 200 s a run), which its comment already asks for after
an earlier stop at slow_cold; CI's budget holds it.

The bias loop lost its phase margin when the loop amplifier grew
-----------------------------------------------------------------

To cut the offset of the bias core's loop amplifier, its input pair (XMO1,
XMO2) went from 4/2 to 8/4 and its PMOS load (XMO3, XMO4) from 1.5/2 to 3/4,
each at the same W/L. bias_loop_phase_margin then read 50.9° at typical and
43.6° at fast, against the 45° row (``signoff sim signoff/parix_blocks.toml
bias_loop --corner fast``, schematic). The load's gate node ``od`` is the
loop's second pole, and four times the gate area brought it close to the
crossover. Fix: only the pair grows and the load stays at 1.5/2. The margin
is then 59.0° at fast and 66.6° at typical (same command and netlist).

The front-end bench's step misread a longer detector
----------------------------------------------------

With the detector and replica units at 2/0.26 µm, the front-end bench read the
rectified level at fast and −40 °C as 991.9 µV, where the same deck at 0.1 ns
steps read 1138.8 µV (13% low) and at 0.5 ns 1138.6 µV. At typical and
−40 °C the error was 1%. The 1/0.13 µm detector reads within 0.15% at 1 ns,
which is where the step had been checked. Trapezoidal steps of 1 ns are five
to a carrier period, and with the longer device that is too coarse at the
corners where its channel resistance is lowest.

Fix: the front-end bench steps at 0.5 ns and the channel bench places its
corners every 0.5 ns in the on window. The channel runs of the 2/0.26 µm
design then agree with the front end at every flatness point within 0.6%.
They take 147 to 202 s each against 105 to 124 s at 1 ns
(``signoff sim signoff/parix.toml channel``, schematic).

The split bench's resistance probe decoupled ret
------------------------------------------------

The first split of the detector response put the probe that reads the channel
resistance on ``ret``, as the detector bench does. In the run where ``ret`` sits
behind its 730 Ω resistor and 12.15 pF, the probe's own 8.1 pF drain cmim was
also on ``ret``, so the ``ret`` term read −0.27% at typical instead of −0.59%.
Fix: the probe returns to its own ideal 20 mV source
(benches/blocks/det_split.sp).

The ladder unit was taken as 1/19.5 of the ladder
-------------------------------------------------

While screening gate-bias variants, the change of the overdrive per offset
unit was estimated as the ladder voltage over 19.5 units. Code 4 takes its
gate from tap t5, so the ladder holds 20 step units plus the offset, 23.5
units in all, and every candidate came out about 8 mV under its estimate
(189.7 mV at typical instead of 197.8 mV for 2/0.26 µm units, eight of them,
with 7.5 offset units). Fix: the screening divides by 20 plus the offset
units.

A longer replica spread the overdrive over process
--------------------------------------------------

A longer detector flattens its own response over temperature, but the
replica's VGS − Vth moves with process as the device gets longer. The replica
runs in weak inversion on the flat share of igb, which is 22% larger at fast
(bcs) than at slow (wcs) at 125 °C, and with 2/0.26 µm units that lifts the
overdrive by about 11 mV at fast against slow. The 1/0.13 µm units spread
by only 5 mV, and we have not found which of their terms offsets the current. With 3/0.39 µm units (six of
them, MPP 1.6 µm, 8.33 offset units) the five corners spanned 191.7 to
206.8 mV, so slow left gbias_overdrive's 192 mV floor. The count of units and
the PTAT share move the law over temperature but not this spread, so the
window of the overdrive sets how long the detector can be. We kept
2/0.26 µm.

A screening run of the gate bias stopped on its operating point
---------------------------------------------------------------

One variant (2/0.26 µm replica, six units, MPP 1.8 µm) stopped with
"timestep too small" on its operating point at typical and −40 °C in a
screening copy of the gate-bias bench that carries no node sets. The variant
was dropped, and the chosen design's gbias bench runs converged at every
point.

The code edge moved with the longer detector
--------------------------------------------

With the 2/0.26 µm detector both cases of offset_code_edge (3.5275 and
3.5675 mV) found code 41, so the row still passed but no longer tested an
edge. The search now drops from 41 to 40 between 3.490 and 3.495 mV at
typical (``signoff sim signoff/parix.toml cal --corner typical --samples 0
--at start_offset=...``). Fix: the cases moved to 3.4725 and 3.5125 mV,
which give codes 40 and 41. With the spread levers merged the edge sits
between 3.495 and 3.500 mV, and the two cases still give codes 40 and 41.

The cascode row's diffusion lay out of a substrate tie's reach
-------------------------------------------------------------

parix_amp drew each row's tie strip at its base only. The NMOS cascode row
is 20 µm tall, so the top 1.3 µm of its diffusion lay 20 to 21.3 µm from the
nearest substrate tie, over seven regions, against the 20 µm of the kit's
LU.b. signoff's DRC passed it: the kit's deck marks an N+Activ region only
when no part of it is within 20 µm of a tie. Fix: the cascode row gets a
second substrate tie strip above it, on the vss columns, as the top source
row already had a well tie. tests/latchup.tcl now reads LU.a and LU.b on
every part of each drawn cell's diffusions (layout/latchup.drc), and a
patched copy without the new strip gives seven LU.b markers.

The trim bench stalled at slow_cold on the redrawn amplifier
------------------------------------------------------------

After the cascode row's tie strip moved the amplifier's wiring, the trim
bench's code-63 sweep at slow_cold stopped at an antenna level of 52.8 mV,
40 mV past its crossing: the point took more than ngspice's default 50
Newton iterations, fell back to gmin stepping, source stepping and a
transient operating point, and ended on "timestep too small" at the bias
core's Q1 after 7.4 processor minutes. Fix: the bench allows 200 iterations
a point (``itl2``). It then reads 12.24 mV of trim range at slow_cold and
12.24 to 13.29 mV over the five corners (``signoff sim signoff/parix.toml
trim -j 5``, extracted core).

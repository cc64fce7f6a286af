Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification and the plan. Each finding below was worked as a concrete case
through the plan, and the plan was changed before the first cells were drawn.
A second read of the plan added the case under "Later cases". The test column
names the bench, row or run that covers each finding today; a finding whose
test is not built yet says so.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The trim DAC was centred on the wrong code. With ret at 16 mV and vcmp
       at 0.696 V the search landed on code 24, so code 0 cancelled only
       -9 mV against the 10 mV trim row.
     - Serious
     - ret = vcmp/100 + 32 LSB (20.1 mV). ret, vcmp and the DAC unit come
       from one flat I·R current into rppd units matched to R1, so the centre
       tracks over corners.
     - Row trim_range at every corner (bench trim); the cal bench from both
       starting signs at every corner (offset_trimmed_corners).
   * - R2
     - The 200 MHz source and drain dividers broke the flatness goal. At fast
       and -40 °C a 2 µm detector has about 0.76 kΩ, and with Cd = 3 pF the
       drain carrier is 36% of the source carrier.
     - Serious
     - Detector W of 0.7 to 1 µm, Cd about 8 pF, ret decoupling of at least
       10 pF.
     - The seven responsivity rows and the flatness goals (bench channel);
       block bench det for the channel resistance and the rectified level.
   * - R3
     - One self-biased reference cannot keep I·R flat for the DAC, the ladder
       and ret. A ΔVGS/R current gives I·R proportional to T, and the DAC
       half range falls to about 9 mV at -40 °C.
     - Serious
     - parix_bias has two branches: constant-gm for the amplifier, and a
       flat I·R current for the ladder, the DAC and the references.
     - Row bias_ir_flat of our block configuration (I·R within ±2% from
       -40 to 125 °C at each process corner, tightened from ±5% by R16);
       rows trim_range and bandwidth at every corner.
   * - R4
     - The search truncates, so the residual offset was one-sided (0 to
       +1 LSB), and with the comparator offset it reached 0.53 mV.
     - Serious
     - A half-weight DAC unit switched into inn by done turns the residual
       into ±½ LSB.
     - Rows offset_trimmed (20 samples, both signs), offset_trimmed_corners
       and offset_trimmed_stretch; our own row offset_code_edge, whose
       starting offsets of 3.5275 and 3.5675 mV sit either side of the
       typical edge between codes 40 and 41 (placed with the cal bench at
       typical on the extracted core, after the calibration timeline of
       R34).
   * - R5
     - The channel run did not fit its transient, and a uniform fine step
       would have cost about 4.5 CPU minutes a run.
     - Serious
     - cal at 22 µs, 6 clocks a bit, done near 41 µs, keying from 42 µs,
       end by 55 µs. Only the keyed windows take fine steps. (Replaced by
       the timeline of R34: runs start from the operating point, cal at
       0.6 µs, 3 clocks a bit, done at 10.75 µs.)
     - CPU time of each bench and the wall time of CI, recorded in the
       README. In the clean-clone CI run that the README quotes, a channel
       run took 100 s of CPU and the whole CI 12 min 40 s on 8 cores, but a
       calibration run still took 43 s against the 30 s that the plan
       budgets.
   * - R6
     - Replica-to-detector mismatch is in no sampled row.
     - Minor
     - Replica of 4 to 8 detector-sized units; a responsivity record over 20
       fixed seeds at codes 0 and 4.
     - Replica record, ``make replica-record``: the channel's responsivity
       at typical over the 20 fixed mismatch seeds, extracted core with the
       other cells on their schematics. Sigma over mean is 7.5% at code 0
       (309.8 kV/W mean, 259.0 to 352.3) and 9.1% at code 4 (132.7 kV/W
       mean, 110.2 to 154.7). That code 0 spreads less does not clear the
       replica, since code 0 is in moderate inversion, where the response
       hardly depends on the overdrive. The pixel spread record
       (``make spread-split``) splits the code 4 spread by mismatch group:
       14.7 mV of overdrive sigma (10.5% of response) from the devices of
       parix_bias that make the ladder current, most of it from the bipolar
       core's emitter areas and the loop amplifier, 12.2 mV (5.1%) from the
       detector and its replica, 1.4 mV from the gate bias's own mirrors,
       ladder and switches.
   * - R7
     - The gain budget had no open-loop gain line.
     - Minor
     - A0 of at least 80 dB at slow added to the amplifier's budget.
     - Our own row loop_gain_dc (at least 40 dB at every corner), printed by
       bench loop beside bandwidth and phase margin; block row amp_a0.
   * - R8
     - ret is in series with the antenna at 200 MHz.
     - Minor
     - At least 10 pF on ret.
     - The responsivity rows at fast.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - The start-up bench could pass with a dead start-up leg. Its 2 µs
       supply ramp kicks the self-biased loops on through the mirror gate
       capacitance, which a 1 ms ramp does not. Settling judged against the
       run's own final value also passes a bias stuck near zero.
     - Serious
     - The start-up bench runs two copies of the channel from a discharged
       state, one on a 2 µs and one on a 1 ms supply ramp. Each watched
       current and vg must settle within 1% of the operating point, and the
       operating point itself must lie within 40% of the design currents and
       the 200 mV overdrive, so a dead bias fails both.
     - Row startup (fast ramp) and our own rows startup_slow_ramp and
       startup_operating_point, at every corner; block rows bias_settle,
       bias_settle_slow and bias_currents for parix_bias alone.
   * - R10
     - The amplifier lost its loop gain at ff, 1.14 V and 125 °C, a corner
       that CI did not visit. The strong-inversion constant-gm core gave
       17.1 µA there, the folded node rose under the tail and the input pair
       left saturation. Loop gain at DC was 20.8 dB and the closed-loop gain
       93.9.
     - Serious
     - fast_hot_low is a fifth corner of every row. The iamp core runs in
       weak inversion (PTAT current over rppd), and the follower, cascode
       bias strings and cascodes were resized.
     - Our own row loop_gain_dc and every locked row at all five corners;
       block rows amp_a0, amp_swing and bias_currents at fast_hot_low.
   * - R11
     - The overdrive that Parix exists to hold moved by -16% to +14% over
       corners: gbias_overdrive at code 4 read 168.1 mV (slow), 227.0 mV
       (fast) and 213.1 mV (slow_cold) against 192 to 208 mV. The ladder
       current was flat, while the replica's VGS - Vth at a fixed current
       moves with the process and the temperature.
     - Serious
     - igb is a flat share plus a PTAT share (0.8 of the core's Q3 current),
       so the ladder voltage rises with temperature and makes up most of the
       overdrive that the replica loses; it is taken from a composite (long
       under wide) output so that it follows neither the supply nor the
       ladder load. 2.5 ladder units make up the replica's error at typical.
     - Block row gbias_overdrive at all five corners: 195.3 (typical),
       194.0 (slow), 205.2 (fast), 200.8 (slow_cold) and 199.8 mV
       (fast_hot_low), ``signoff sim signoff/parix_blocks.toml gbias``,
       schematic; the responsivity rows and both flatness goals.
   * - R12
     - The loop bench simulated a hand copy of parix_afe, which could drift
       from the channel once the core was extracted.
     - Serious
     - parix_afe has the divider's tap (fbn) as a port of its own, and the
       loop bench breaks the loop between fbn and inn of the channel's own
       netlist. The loop and noise measures live in benches/measure, shared
       with their test cases.
     - Rows bandwidth, phase_margin and loop_gain_dc on the channel's
       netlist; known-answer cases loop_two_pole (ideal two-pole loop,
       crossover and phase margin in closed form), loop_no_crossing,
       noise_resistor (4kTR of 10 kΩ) and noise_no_source, run by ``make
       check``.
   * - R13
     - ret noise at 100 kHz was 8.0 to 9.7 nV/√Hz against 5 (refs_noise).
       The string's own thermal noise was about 4.9 nV/√Hz, and the bias
       transistors added about 7.7 nV/√Hz through the mirror's gate.
     - Minor
     - Each mirror unit of parix_refs drops 0.15 V on its own source
       resistor, the mirror gate is filtered near 6 kHz (1.3 MΩ of rppd,
       21.6 pF to vdd), and the string's bottom resistor is a fifth plus a
       seventh of a unit. A transmission gate shorts the filter resistor
       during the supply ramp, so ret settles with the core and not with the
       28 µs filter; parix_gbias got the same filter and fast start.
     - Block row refs_noise at all five corners: 3.84 (typical), 4.52
       (slow), 3.35 (fast), 3.49 (slow_cold) and 4.30 nV/√Hz
       (fast_hot_low), ``signoff sim signoff/parix_blocks.toml refs``,
       schematic.
   * - R14
     - vcmp was still settling when calibration started (0.6813 V over 22
       to 25 µs, 0.6901 V from 40 µs at typical), and the start-up rows
       judged only the bias currents and vg.
     - Minor
     - The start-up bench watches ret and vcmp beside the bias currents and
       vg, each within 1% of its final value, and the operating-point error
       also compares ret with 20 mV and vcmp with 0.7 V. With the fast-start
       gates both settle before cal rises at 22 µs. (Since R34 the
       calibration runs start from the operating point; the start-up rows
       still hold the settling after the ramp.)
     - Rows startup and startup_slow_ramp and our own row
       startup_operating_point at all five corners (bench startup).
   * - R15
     - CI time grows with the fifth corner and the extraction. The first CI
       run on the extracted core took 2037 s against 30 minutes: Magic
       gives a device for every finger, and a channel run took 230 s of CPU
       against 125 s on the schematic.
     - Minor
     - The extracted netlists carry capacitance only, and the calibration
       transient stays short. The amplifier's wide devices have 20 µm
       fingers and its pair 12.5 µm fingers (237 extracted MOS instead of
       about 410), and ``make check`` runs the configurations side by
       side, the short ones at the lowest priority.
     - CI wall time and the CPU time of each bench, recorded in the README.

Review of the built channel
---------------------------

A review of the channel as built, and of the plan's later sections, found
these cases. The figures in the test column come from the CI run that the
README's table of results names, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - The calibration did not hold over temperature. With the code held at
       mid-scale and the half unit on, the offset at the amplifier input
       moved 0.42 to 0.57 mV from −40 to 125 °C (typical −0.423 mV at
       −40 °C to +0.113 mV at 125 °C), since the replica's `igb`, which
       carries a PTAT share, returned into `ret` while the DAC and `vcmp`
       stayed flat.
     - Serious
     - parix_bias gives the PTAT share of `igb` as its own output `iptat`,
       which parix_gbias sinks at the replica's top node, so only flat I·R
       current reaches `ret`; `ret`'s bottom resistor is resized to
       0.367 unit, its lower part six units in parallel (R29). bias_ir_flat tightened from ±5% to ±2%.
     - Our own row offset_drift ≤ 0.25 mV at five corners (benches/drift.sp,
       operating points at the corner's temperature, −40 and 125 °C):
       0.083 (typical), 0.026 (slow), 0.158 (fast), 0.026
       (slow_cold) and 0.104 mV (fast_hot_low), against 0.42 to 0.57 mV
       before. Block row bias_ir_flat ≤ 2%: 0.31 to 0.65%. Known-answer
       cases drift_cold, drift_hot, drift_no_hot and drift_railed.
   * - R17
     - The pixel spread that Parix exists to remove was 9% at 1σ: the
       replica record gave σ/mean 9.1% of the channel's responsivity at
       code 4 over the 20 fixed seeds, and the code-4 overdrive spread with
       σ 14.4 mV on the gate bias bench. The argument that the replica was
       not the main term because code 0 spreads less did not hold, since
       code 0 is in moderate inversion.
     - Serious
     - The argument corrected in the README and at R6. The spread split by
       mismatch group (R31) and taken back in order of cost: the bias
       loop's input pair at 8/4 µm, the PTAT copy XQ3 as eight units on
       `e2` instead of one copying XQ1, and the detector and replica units
       at 2/0.26 µm (four times the area at the same W/L, chosen with the
       flatness, R19).
     - Our own row front_spread, σ/mean of the rectified drain level over
       the 20 fixed seeds at typical ≤ 3% (benches/front.sp): 5.97% in the
       clean-clone CI run of commit c583dff, against 13.4% as built; three recorded levers,
       in signoff/pending with its best figure (Pixel spread record). The
       replica record at code 4 went from 8.3% to 4.1% (doc/replica_record.rst
       and doc/replica_record_before.rst), plotted in the datasheet.
   * - R18
     - The readout sat at its saturation edge at fast_hot_low: input pair
       25 mV over Vdsat, cascode M11 and MFS in triode, and loop gain at DC
       40.06 dB with `out` near 0.25 V.
     - Serious
     - parix_amp redrawn: a plain diode top mirror with an output cascode
       (M11, MPBP, MNBP and RP removed), NMOS sinks of ten 60 µm / 8 µm
       units a side, a PMOS input pair of 240 µm / 2 µm in 15 µm fingers,
       and MFS biased from its own diode. Area 57,414 µm² against 33,572 before.
     - Our own rows readout_headroom_high and readout_headroom_low
       (benches/headroom.tcl, Vds − Vdsat of every parix_amp device inside
       the channel on its extraction, diode-connected devices apart) ≥ 50 mV:
       at 0.70 V 79.3, 78.0, 77.7, 87.4 and 55.3 mV, at 0.25 V 79.6, 60.7,
       78.0, 87.5 and 52.1 mV (typical, slow, fast, slow_cold,
       fast_hot_low); loop_gain_high and loop_gain_low ≥ 40 dB with `out`
       near 0.70 and 0.25 V: 45.4 and 41.8 dB at fast_hot_low, the least
       of the five corners. Known-answer cases headroom_*,
       levels_* and loop_levels_*.
   * - R19
     - The binding flatness row passed by 0.03 dB: 0.8443 of typical at
       fast, 125 °C against 0.8414.
     - Serious
     - The loss split into the detector's intrinsic law, the source and
       drain dividers, `ret`, the overdrive and the readout (Flatness
       margin). The intrinsic law dominates (−1.13 dB at fast, 125 °C), and
       a longer detector at the same W/L flattens it: detector and replica
       at 2/0.26 µm, four replica units, 7.25 offset units under the
       ladder, PTAT share MPP and MPPS at 1.6 µm.
     - Our own goals resp_flat_low_margin and resp_flat_high_margin, every
       point within ±1.0 dB of typical: 0.8828 at fast, 125 °C (102.05
       against 115.60 kV/W, was 0.8537) and 1.0628 at slow_cold, in the
       clean-clone CI run of commit c583dff, where the specification's
       ±1.5 dB row passes with 0.39 dB to spare. Four recorded
       attempts; the low side stands in signoff/pending with its best
       figure.
   * - R20
     - The bias core's loop had no stability row (70.6 to 80.3° at review).
     - Serious
     - parix_bias brings its loop amplifier's output out as `drive` and its
       mirror gates as `pg`; parix_afe joins them, and the block bench opens
       the loop there.
     - Block row bias_loop_phase_margin ≥ 45° at five corners
       (benches/blocks/bias_loop.sp): 75.5 (typical), 80.2 (slow), 70.3 (fast), 71.9 (slow_cold)
       and 79.8° (fast_hot_low). Known-answer cases
       loop_gain_two_pole and loop_gain_no_crossing of its measure.
   * - R24
     - The datasheet and README quoted the run of an older commit, whose
       configuration differed from the landed one.
     - Minor
     - Both quote the clean-clone CI run of the commit whose design they
       describe, by commit, with its last lines.
     - The README's table of results, written by scripts/results_table.tcl
       from that run's report folders.
   * - R26
     - The simulator-wide rshunt had lost its reason.
     - Minor
     - Kept with its current reason, written beside it in the channel
       configuration: without it the operating point of the garbled copy
       at slow from +4 mV stops on a singular matrix at nodes of the
       extracted feedback divider (Design failures, "rshunt has a new
       reason").
     - The planted fault garbled_comparator, caught by
       offset_trimmed_corners at every corner in each CI run.
   * - R27
     - The garbled comparator was caught only through a collapsed gain
       (gain 0.001, offset 5.46e5 mV).
     - Minor
     - The calibration measure gives an offset only when the gain from the
       1 mV step lies in 90 to 110 and `done` is high, and otherwise says
       why it gives none, so the row fails.
     - Known-answer cases cal_low_gain, cal_gain_high, cal_clipped and
       cal_unfinished, run by ``make check``.
   * - R28
     - The README no longer opened with its table of results.
     - Minor
     - The README opens with what the IP is, its block diagram and the
       table of results (row, limit, figure, corner, netlist, run).
     - The README.
   * - R29
     - Taking `igb` out of `ret` would break the flatness row at fast,
       125 °C: returning the replica to vss drops the overdrive about
       23 mV, and a separate 20 mV string lifts the replica's source.
     - Serious
     - The ladder carries all of `igb`; only its PTAT share is sunk at the
       replica's top node, so the overdrive law holds (gbias_overdrive
       193.9 to 204.2 mV over the five corners, in its 192 to
       208 mV window), and `ret`'s bottom resistor is resized so that
       trim_range keeps its margin.
     - In the same run: resp_fast_hot 113.9 kV/W, resp_flat_low and
       resp_flat_high 0.8537 and 1.0645 of typical (against 0.8414 and
       1.1885), trim_range 12.44 mV at slow_cold against 10, refs_noise
       4.63 nV/√Hz at slow against 5.
   * - R30
     - The flatness margin could not come from the ladder's temperature
       law: recovering 0.47 dB at 125 °C would put the overdrive at slow
       and fast_hot_low under gbias_overdrive's 192 mV floor.
     - Serious
     - The overdrive is held within ±4% and the margin was sought in the
       detector's own terms (R19). A longer replica spreads the overdrive
       over process, since its weak-inversion VGS follows its flat I·R
       current, which is larger with bcs resistors, so 3/0.39 µm would sit
       within 0.5 mV of both ends of the window and was not taken.
     - gbias_overdrive at five corners: 197.6 (typical), 194.5
       (slow), 206.4 (fast), 197.5 (slow_cold) and 206.4 mV
       (fast_hot_low), in the clean-clone CI run of commit c583dff. The replica's
       process term, 4 to 7 mV at fast, is split in Flatness margin.
   * - R31
     - The pixel-spread budget assumed the wrong dominant term: 10.8 and
       5.4 mV of detector and replica threshold give 6.0%, not the 7.4%
       seen, and code 0 spread less than code 4.
     - Serious
     - The spread split by mismatch group with ``mm_ok=0`` on copies under
       build/ (``make spread-split``): as built, the devices of parix_bias
       that make `igb` gave 14.7 mV of overdrive σ, the detector and
       replica 12.2 mV, the gate bias's own mirrors 1.4 mV. Within
       parix_bias the HBTs (the kit draws each instance's area apart, and
       XQ3 copied the single XQ1) and the loop amplifier dominated, not the
       MOS mirrors.
     - The Pixel spread record, with a second split on the merged design
       over 99 seeds (bipolar 7.9 mV, detector 5.2 mV, loop 3.8 mV, the
       rest under 3 mV each), and the row front_spread.
   * - R34
     - The CI savings did not pay for the additions: the built channel's CI
       took 180 to 190 CPU minutes, and the first run with this issue's rows
       41 min 27 s and 307 CPU minutes on 8 cores.
     - Serious
     - Calibration runs start from the operating point with the bias
       nodesets, raise `cal` at 0.6 µs and take 3 clocks a bit (WAIT = 2),
       so `done` rises at 10.75 µs; they and the power run use reltol 1e-3
       (codes unchanged, offsets within 0.05 µV). The channel bench
       integrates its on window by the trapezoidal rule at 1 ns.
     - CI wall time and CPU time, and each bench's CPU time and budget, in
       the README: 14 min 27 s of wall time and 113 processor minutes
       on 8 cores in the clean-clone CI run of commit 85a8000, and 18 min
       8 s and 142 minutes for the same design at fbdaf62, every
       configuration SIGNOFF PASS (41 min 27 s and 307 minutes before). The
       front-end bench (about 8.5 processor minutes) was paid for by splitting
       the start-up bench into one channel copy a ramp (startup and
       startup_slow, 6.9 minutes against 16.4); the clean-clone run of
       c583dff took 14 min 42 s and 114 processor minutes.
   * - R35
     - Over mismatch at fast_hot_low the trimmed offset left the stretch
       row (0.265 mV at review; 0.228 mV at slow), while CI samples
       mismatch at typical only.
     - Minor
     - A record of the calibration over the 20 fixed seeds from both signs
       at each corner, ``make offset-record``; the datasheet's stretch
       figure comes from it.
     - The offset record (``make offset-record``, 2026-12-24, commit ba2430a,
       extracted core): worst trimmed 0.256 mV at typical (seed 2 from
       +4 mV), 0.213 to 0.249 mV at the other corners (0.249 mV at
       fast_hot_low), sigma before trim 0.247 to 0.292 mV. All 200 runs meet
       0.5 mV; one misses the 0.25 mV stretch row, which stands in
       signoff/pending.

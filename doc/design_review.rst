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
     - Row bias_ir_flat of our block configuration (I·R within ±5% from
       -40 to 125 °C at each process corner); rows trim_range and bandwidth
       at every corner.
   * - R4
     - The search truncates, so the residual offset was one-sided (0 to
       +1 LSB), and with the comparator offset it reached 0.53 mV.
     - Serious
     - A half-weight DAC unit switched into inn by done turns the residual
       into ±½ LSB.
     - Rows offset_trimmed (20 samples, both signs), offset_trimmed_corners
       and offset_trimmed_stretch; our own row offset_code_edge, whose
       starting offsets of 3.93 and 3.97 mV sit either side of the typical
       edge between codes 40 and 41.
   * - R5
     - The channel run did not fit its transient, and a uniform fine step
       would have cost about 4.5 CPU minutes a run.
     - Serious
     - cal at 22 µs, 6 clocks a bit, done near 41 µs, keying from 42 µs,
       end by 55 µs. Only the keyed windows take fine steps.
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
     - Not built yet, and listed as pending (replica_record): the record is a
       make target that comes with the model.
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
   * - R15
     - CI time grows with the fifth corner and the extraction.
     - Minor
     - The extracted netlists carry capacitance only, and the calibration
       transient stays short.
     - CI wall time and the CPU time of each bench, recorded in the README.

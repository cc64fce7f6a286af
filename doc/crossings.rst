Crossings
=========

These are the corners of the specification's ranges that CI does not run.
Each block bench of the block configuration and the channel's loop, noise and
trim benches ran once at each, with every row of its configuration held to
its limit. A miss stays in this table and in the pending list until it is
mended. Cells with a layout key ran on their extraction and the rest on their
schematics, so the Netlist column reads extracted only where every cell of
the run was extracted.

Written by ``make crossings`` (scripts/crossings.tcl) on 2026-12-23, with each run
as ``signoff sim build/crossings/CONFIG.toml BENCH --corner CROSSING --samples 0``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_high
     - ss
     - 1.26 V
     - -40 °C
     - wcs
   * - tt_bcs
     - tt
     - 1.20 V
     - 27 °C
     - bcs
   * - ss_bcs
     - ss
     - 1.14 V
     - 125 °C
     - bcs
   * - ff_wcs
     - ff
     - 1.26 V
     - -40 °C
     - wcs

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Row
     - Figure
     - Limit
     - Result
     - Netlist
   * - ss_cold_high
     - det
     - det_channel
     - 3.538377 kOhm
     - at least 1.2, at most 6
     - met
     - schematic
   * - ss_cold_high
     - det
     - det_drain_carrier
     - 0.01396832 
     - at most 0.1
     - met
     - schematic
   * - ss_cold_high
     - gbias
     - gbias_overdrive
     - 203.3484 mV
     - at least 192, at most 208
     - met
     - schematic
   * - ss_cold_high
     - gbias
     - gbias_headroom
     - 394.7432 mV
     - at least 150
     - met
     - schematic
   * - ss_cold_high
     - bias
     - bias_ir_flat
     - 0.4248987 %
     - at most 5
     - met
     - schematic
   * - ss_cold_high
     - bias
     - bias_currents
     - 31.9479 %
     - at most 40
     - met
     - schematic
   * - ss_cold_high
     - bias
     - bias_settle
     - 0.3271019 us
     - at most 20
     - met
     - schematic
   * - ss_cold_high
     - bias
     - bias_settle_slow
     - 0 us
     - at most 20
     - met
     - schematic
   * - ss_cold_high
     - bias
     - bias_supply
     - 24.13782 uA
     - at most 50
     - met
     - schematic
   * - ss_cold_high
     - refs
     - refs_ret
     - 19.95809 mV
     - at least 19, at most 21
     - met
     - schematic
   * - ss_cold_high
     - refs
     - refs_vcmp
     - 0.693877 V
     - at least 0.665, at most 0.735
     - met
     - schematic
   * - ss_cold_high
     - refs
     - refs_current
     - 31.78755 uA
     - at most 40
     - met
     - schematic
   * - ss_cold_high
     - refs
     - refs_noise
     - 3.505664 nV/rtHz
     - at most 5
     - met
     - schematic
   * - ss_cold_high
     - dac
     - dac_lsb
     - 208.3382 nA
     - at least 190, at most 225
     - met
     - extracted
   * - ss_cold_high
     - dac
     - dac_full_scale
     - 13.1114 uA
     - at least 12, at most 14.2
     - met
     - extracted
   * - ss_cold_high
     - dac
     - dac_half
     - 0.5053475 LSB
     - at least 0.4, at most 0.6
     - met
     - extracted
   * - ss_cold_high
     - dac
     - dac_dnl_mid
     - 0.02180234 LSB
     - at most 0.5
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_gbw_typical
     - 132.4161 MHz
     - at least 100
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_gbw
     - 132.4161 MHz
     - at least 60
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_a0
     - 97.26254 dB
     - at least 80
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_closed_bw
     - 2350.156 kHz
     - at least 500
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_pm
     - 73.7326 deg
     - at least 55
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_noise
     - 12.23667 nV/rtHz
     - at most 18
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_current
     - 445.9597 uA
     - at most 550
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_rest
     - 0.7163252 V
     - at least 0.6, at most 0.8
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_swing
     - 0.08098257 %
     - at most 2
     - met
     - extracted
   * - ss_cold_high
     - cmp
     - cmp_delay
     - 1.133527 ns
     - at most 50
     - met
     - schematic
   * - ss_cold_high
     - search
     - search_code
     - 0 
     - at least 0, at most 0
     - met
     - schematic
   * - ss_cold_high
     - search
     - search_time
     - 19.25056 us
     - at most 20
     - met
     - schematic
   * - ss_cold_high
     - loop
     - bandwidth
     - 1330.617 kHz
     - at least 500
     - met
     - schematic
   * - ss_cold_high
     - loop
     - phase_margin
     - 76.368 deg
     - at least 55
     - met
     - schematic
   * - ss_cold_high
     - loop
     - loop_gain_dc
     - 57.79255 dB
     - at least 40
     - met
     - schematic
   * - ss_cold_high
     - noise
     - noise_100k
     - 18.2002 nV/rtHz
     - at most 30
     - met
     - schematic
   * - ss_cold_high
     - trim
     - trim_range
     - 12.80132 mV
     - at least 10
     - met
     - schematic
   * - tt_bcs
     - det
     - det_channel
     - 3.487944 kOhm
     - at least 1.2, at most 6
     - met
     - schematic
   * - tt_bcs
     - det
     - det_drain_carrier
     - 0.01730893 
     - at most 0.1
     - met
     - schematic
   * - tt_bcs
     - gbias
     - gbias_overdrive
     - 198.5674 mV
     - at least 192, at most 208
     - met
     - schematic
   * - tt_bcs
     - gbias
     - gbias_headroom
     - 403.4794 mV
     - at least 150
     - met
     - schematic
   * - tt_bcs
     - bias
     - bias_ir_flat
     - 0.3677934 %
     - at most 5
     - met
     - schematic
   * - tt_bcs
     - bias
     - bias_currents
     - 10.0993 %
     - at most 40
     - met
     - schematic
   * - tt_bcs
     - bias
     - bias_settle
     - 0.2177285 us
     - at most 20
     - met
     - schematic
   * - tt_bcs
     - bias
     - bias_settle_slow
     - 0 us
     - at most 20
     - met
     - schematic
   * - tt_bcs
     - bias
     - bias_supply
     - 30.92826 uA
     - at most 50
     - met
     - schematic
   * - tt_bcs
     - refs
     - refs_ret
     - 20.07204 mV
     - at least 19, at most 21
     - met
     - schematic
   * - tt_bcs
     - refs
     - refs_vcmp
     - 0.6898143 V
     - at least 0.665, at most 0.735
     - met
     - schematic
   * - tt_bcs
     - refs
     - refs_current
     - 38.03612 uA
     - at most 40
     - met
     - schematic
   * - tt_bcs
     - refs
     - refs_noise
     - 3.767943 nV/rtHz
     - at most 5
     - met
     - schematic
   * - tt_bcs
     - dac
     - dac_lsb
     - 208.4485 nA
     - at least 190, at most 225
     - met
     - extracted
   * - tt_bcs
     - dac
     - dac_full_scale
     - 13.1182 uA
     - at least 12, at most 14.2
     - met
     - extracted
   * - tt_bcs
     - dac
     - dac_half
     - 0.503796 LSB
     - at least 0.4, at most 0.6
     - met
     - extracted
   * - tt_bcs
     - dac
     - dac_dnl_mid
     - 0.02149271 LSB
     - at most 0.5
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_gbw_typical
     - 141.5022 MHz
     - at least 100
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_gbw
     - 141.5022 MHz
     - at least 60
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_a0
     - 93.85138 dB
     - at least 80
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_closed_bw
     - 2777.977 kHz
     - at least 500
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_pm
     - 69.5874 deg
     - at least 55
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_noise
     - 13.80218 nV/rtHz
     - at most 18
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_current
     - 447.5642 uA
     - at most 550
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_rest
     - 0.7083367 V
     - at least 0.6, at most 0.8
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_swing
     - 0.123917 %
     - at most 2
     - met
     - extracted
   * - tt_bcs
     - cmp
     - cmp_delay
     - 1.186944 ns
     - at most 50
     - met
     - schematic
   * - tt_bcs
     - search
     - search_code
     - 0 
     - at least 0, at most 0
     - met
     - schematic
   * - tt_bcs
     - search
     - search_time
     - 19.25054 us
     - at most 20
     - met
     - schematic
   * - tt_bcs
     - loop
     - bandwidth
     - 2165.589 kHz
     - at least 500
     - met
     - schematic
   * - tt_bcs
     - loop
     - phase_margin
     - 70.3181 deg
     - at least 55
     - met
     - schematic
   * - tt_bcs
     - loop
     - loop_gain_dc
     - 53.69924 dB
     - at least 40
     - met
     - schematic
   * - tt_bcs
     - noise
     - noise_100k
     - 19.04357 nV/rtHz
     - at most 30
     - met
     - schematic
   * - tt_bcs
     - trim
     - trim_range
     - 12.77407 mV
     - at least 10
     - met
     - schematic
   * - ss_bcs
     - det
     - det_channel
     - 4.036708 kOhm
     - at least 1.2, at most 6
     - met
     - schematic
   * - ss_bcs
     - det
     - det_drain_carrier
     - 0.01495335 
     - at most 0.1
     - met
     - schematic
   * - ss_bcs
     - gbias
     - gbias_overdrive
     - 199.0366 mV
     - at least 192, at most 208
     - met
     - schematic
   * - ss_bcs
     - gbias
     - gbias_headroom
     - 325.4102 mV
     - at least 150
     - met
     - schematic
   * - ss_bcs
     - bias
     - bias_ir_flat
     - 0.3355498 %
     - at most 5
     - met
     - schematic
   * - ss_bcs
     - bias
     - bias_currents
     - 33.0761 %
     - at most 40
     - met
     - schematic
   * - ss_bcs
     - bias
     - bias_settle
     - 0.6667342 us
     - at most 20
     - met
     - schematic
   * - ss_bcs
     - bias
     - bias_settle_slow
     - 0 us
     - at most 20
     - met
     - schematic
   * - ss_bcs
     - bias
     - bias_supply
     - 32.64411 uA
     - at most 50
     - met
     - schematic
   * - ss_bcs
     - refs
     - refs_ret
     - 19.92914 mV
     - at least 19, at most 21
     - met
     - schematic
   * - ss_bcs
     - refs
     - refs_vcmp
     - 0.674438 V
     - at least 0.665, at most 0.735
     - met
     - schematic
   * - ss_bcs
     - refs
     - refs_current
     - 36.55828 uA
     - at most 40
     - met
     - schematic
   * - ss_bcs
     - refs
     - refs_noise
     - 4.281607 nV/rtHz
     - at most 5
     - met
     - schematic
   * - ss_bcs
     - dac
     - dac_lsb
     - 208.495 nA
     - at least 190, at most 225
     - met
     - extracted
   * - ss_bcs
     - dac
     - dac_full_scale
     - 13.1098 uA
     - at least 12, at most 14.2
     - met
     - extracted
   * - ss_bcs
     - dac
     - dac_half
     - 0.5054559 LSB
     - at least 0.4, at most 0.6
     - met
     - extracted
   * - ss_bcs
     - dac
     - dac_dnl_mid
     - 0.03244174 LSB
     - at most 0.5
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_gbw_typical
     - 114.8894 MHz
     - at least 100
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_gbw
     - 114.8894 MHz
     - at least 60
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_a0
     - 88.15456 dB
     - at least 80
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_closed_bw
     - 2127.269 kHz
     - at least 500
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_pm
     - 70.0494 deg
     - at least 55
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_noise
     - 16.75096 nV/rtHz
     - at most 18
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_current
     - 447.5643 uA
     - at most 550
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_rest
     - 0.7136253 V
     - at least 0.6, at most 0.8
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_swing
     - 0.680602 %
     - at most 2
     - met
     - extracted
   * - ss_bcs
     - cmp
     - cmp_delay
     - 1.761631 ns
     - at most 50
     - met
     - schematic
   * - ss_bcs
     - search
     - search_code
     - 0 
     - at least 0, at most 0
     - met
     - schematic
   * - ss_bcs
     - search
     - search_time
     - 19.25058 us
     - at most 20
     - met
     - schematic
   * - ss_bcs
     - loop
     - bandwidth
     - 2009.035 kHz
     - at least 500
     - met
     - schematic
   * - ss_bcs
     - loop
     - phase_margin
     - 69.3524 deg
     - at least 55
     - met
     - schematic
   * - ss_bcs
     - loop
     - loop_gain_dc
     - 46.08582 dB
     - at least 40
     - met
     - schematic
   * - ss_bcs
     - noise
     - noise_100k
     - 22.43853 nV/rtHz
     - at most 30
     - met
     - schematic
   * - ss_bcs
     - trim
     - trim_range
     - 11.90187 mV
     - at least 10
     - met
     - schematic
   * - ff_wcs
     - det
     - det_channel
     - 3.405667 kOhm
     - at least 1.2, at most 6
     - met
     - schematic
   * - ff_wcs
     - det
     - det_drain_carrier
     - 0.01451253 
     - at most 0.1
     - met
     - schematic
   * - ff_wcs
     - gbias
     - gbias_overdrive
     - 199.7616 mV
     - at least 192, at most 208
     - met
     - schematic
   * - ff_wcs
     - gbias
     - gbias_headroom
     - 499.4304 mV
     - at least 150
     - met
     - schematic
   * - ff_wcs
     - bias
     - bias_ir_flat
     - 0.5069954 %
     - at most 5
     - met
     - schematic
   * - ff_wcs
     - bias
     - bias_currents
     - 28.22536 %
     - at most 40
     - met
     - schematic
   * - ff_wcs
     - bias
     - bias_settle
     - 0.3397814 us
     - at most 20
     - met
     - schematic
   * - ff_wcs
     - bias
     - bias_settle_slow
     - 0 us
     - at most 20
     - met
     - schematic
   * - ff_wcs
     - bias
     - bias_supply
     - 25.0261 uA
     - at most 50
     - met
     - schematic
   * - ff_wcs
     - refs
     - refs_ret
     - 20.73597 mV
     - at least 19, at most 21
     - met
     - schematic
   * - ff_wcs
     - refs
     - refs_vcmp
     - 0.7229414 V
     - at least 0.665, at most 0.735
     - met
     - schematic
   * - ff_wcs
     - refs
     - refs_current
     - 33.16239 uA
     - at most 40
     - met
     - schematic
   * - ff_wcs
     - refs
     - refs_noise
     - 3.499694 nV/rtHz
     - at most 5
     - met
     - schematic
   * - ff_wcs
     - dac
     - dac_lsb
     - 208.6942 nA
     - at least 190, at most 225
     - met
     - extracted
   * - ff_wcs
     - dac
     - dac_full_scale
     - 13.1356 uA
     - at least 12, at most 14.2
     - met
     - extracted
   * - ff_wcs
     - dac
     - dac_half
     - 0.5040159 LSB
     - at least 0.4, at most 0.6
     - met
     - extracted
   * - ff_wcs
     - dac
     - dac_dnl_mid
     - 0.01818427 LSB
     - at most 0.5
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_gbw_typical
     - 131.6083 MHz
     - at least 100
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_gbw
     - 131.6083 MHz
     - at least 60
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_a0
     - 95.98111 dB
     - at least 80
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_closed_bw
     - 2336.323 kHz
     - at least 500
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_pm
     - 73.6916 deg
     - at least 55
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_noise
     - 12.18637 nV/rtHz
     - at most 18
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_current
     - 450.9372 uA
     - at most 550
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_rest
     - 0.7018066 V
     - at least 0.6, at most 0.8
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_swing
     - 0.0934887 %
     - at most 2
     - met
     - extracted
   * - ff_wcs
     - cmp
     - cmp_delay
     - 0.8538899 ns
     - at most 50
     - met
     - schematic
   * - ff_wcs
     - search
     - search_code
     - 0 
     - at least 0, at most 0
     - met
     - schematic
   * - ff_wcs
     - search
     - search_time
     - 19.25052 us
     - at most 20
     - met
     - schematic
   * - ff_wcs
     - loop
     - bandwidth
     - 1369.817 kHz
     - at least 500
     - met
     - schematic
   * - ff_wcs
     - loop
     - phase_margin
     - 76.0999 deg
     - at least 55
     - met
     - schematic
   * - ff_wcs
     - loop
     - loop_gain_dc
     - 56.67459 dB
     - at least 40
     - met
     - schematic
   * - ff_wcs
     - noise
     - noise_100k
     - 17.97559 nV/rtHz
     - at most 30
     - met
     - schematic
   * - ff_wcs
     - trim
     - trim_range
     - 13.15457 mV
     - at least 10
     - met
     - schematic

136 rows ran, and 0 missed or were not measured.

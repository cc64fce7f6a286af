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
     - 394.747 mV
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
     - 19.95451 mV
     - at least 19, at most 21
     - met
     - schematic
   * - ss_cold_high
     - refs
     - refs_vcmp
     - 0.7059803 V
     - at least 0.665, at most 0.735
     - met
     - schematic
   * - ss_cold_high
     - refs
     - refs_current
     - 31.78274 uA
     - at most 40
     - met
     - schematic
   * - ss_cold_high
     - refs
     - refs_noise
     - 3.50517 nV/rtHz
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
     - 132.0867 MHz
     - at least 100
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_gbw
     - 132.0867 MHz
     - at least 60
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_a0
     - 96.69592 dB
     - at least 80
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_closed_bw
     - 2335.01 kHz
     - at least 500
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_pm
     - 73.7066 deg
     - at least 55
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_noise
     - 11.05741 nV/rtHz
     - at most 18
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_current
     - 446.747 uA
     - at most 550
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_rest
     - 0.6047167 V
     - at least 0.6, at most 0.8
     - met
     - extracted
   * - ss_cold_high
     - amp
     - amp_swing
     - 0.08099254 %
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
     - 1330.536 kHz
     - at least 500
     - met
     - schematic
   * - ss_cold_high
     - loop
     - phase_margin
     - 76.3677 deg
     - at least 55
     - met
     - schematic
   * - ss_cold_high
     - loop
     - loop_gain_dc
     - 57.78968 dB
     - at least 40
     - met
     - schematic
   * - ss_cold_high
     - noise
     - noise_100k
     - 18.20122 nV/rtHz
     - at most 30
     - met
     - schematic
   * - ss_cold_high
     - trim
     - trim_range
     - 12.67469 mV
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
     - 403.4843 mV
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
     - 20.06758 mV
     - at least 19, at most 21
     - met
     - schematic
   * - tt_bcs
     - refs
     - refs_vcmp
     - 0.7018048 V
     - at least 0.665, at most 0.735
     - met
     - schematic
   * - tt_bcs
     - refs
     - refs_current
     - 38.02891 uA
     - at most 40
     - met
     - schematic
   * - tt_bcs
     - refs
     - refs_noise
     - 3.766822 nV/rtHz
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
     - 141.8794 MHz
     - at least 100
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_gbw
     - 141.8794 MHz
     - at least 60
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_a0
     - 94.04329 dB
     - at least 80
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_closed_bw
     - 2803.018 kHz
     - at least 500
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_pm
     - 69.5862 deg
     - at least 55
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_noise
     - 12.6946 nV/rtHz
     - at most 18
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_current
     - 446.4172 uA
     - at most 550
     - met
     - extracted
   * - tt_bcs
     - amp
     - amp_rest
     - 0.8340895 V
     - at least 0.6, at most 0.8
     - missed
     - extracted
   * - tt_bcs
     - amp
     - amp_swing
     - 0.1244183 %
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
     - 2165.44 kHz
     - at least 500
     - met
     - schematic
   * - tt_bcs
     - loop
     - phase_margin
     - 70.3184 deg
     - at least 55
     - met
     - schematic
   * - tt_bcs
     - loop
     - loop_gain_dc
     - 53.69695 dB
     - at least 40
     - met
     - schematic
   * - tt_bcs
     - noise
     - noise_100k
     - 19.04437 nV/rtHz
     - at most 30
     - met
     - schematic
   * - tt_bcs
     - trim
     - trim_range
     - 12.80951 mV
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
     - 199.037 mV
     - at least 192, at most 208
     - met
     - schematic
   * - ss_bcs
     - gbias
     - gbias_headroom
     - 325.4171 mV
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
     - 19.92242 mV
     - at least 19, at most 21
     - met
     - schematic
   * - ss_bcs
     - refs
     - refs_vcmp
     - 0.6860571 V
     - at least 0.665, at most 0.735
     - met
     - schematic
   * - ss_bcs
     - refs
     - refs_current
     - 36.54759 uA
     - at most 40
     - met
     - schematic
   * - ss_bcs
     - refs
     - refs_noise
     - 4.278032 nV/rtHz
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
     - 115.9151 MHz
     - at least 100
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_gbw
     - 115.9151 MHz
     - at least 60
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_a0
     - 87.76269 dB
     - at least 80
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_closed_bw
     - 2186.827 kHz
     - at least 500
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_pm
     - 70.0214 deg
     - at least 55
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_noise
     - 15.52574 nV/rtHz
     - at most 18
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_current
     - 446.4751 uA
     - at most 550
     - met
     - extracted
   * - ss_bcs
     - amp
     - amp_rest
     - 0.8205221 V
     - at least 0.6, at most 0.8
     - missed
     - extracted
   * - ss_bcs
     - amp
     - amp_swing
     - 0.6734158 %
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
     - 2008.882 kHz
     - at least 500
     - met
     - schematic
   * - ss_bcs
     - loop
     - phase_margin
     - 69.3517 deg
     - at least 55
     - met
     - schematic
   * - ss_bcs
     - loop
     - loop_gain_dc
     - 46.08396 dB
     - at least 40
     - met
     - schematic
   * - ss_bcs
     - noise
     - noise_100k
     - 22.43923 nV/rtHz
     - at most 30
     - met
     - schematic
   * - ss_bcs
     - trim
     - trim_range
     - 12.02574 mV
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
     - 199.7617 mV
     - at least 192, at most 208
     - met
     - schematic
   * - ff_wcs
     - gbias
     - gbias_headroom
     - 499.4352 mV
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
     - 20.73159 mV
     - at least 19, at most 21
     - met
     - schematic
   * - ff_wcs
     - refs
     - refs_vcmp
     - 0.7355254 V
     - at least 0.665, at most 0.735
     - missed
     - schematic
   * - ff_wcs
     - refs
     - refs_current
     - 33.15651 uA
     - at most 40
     - met
     - schematic
   * - ff_wcs
     - refs
     - refs_noise
     - 3.499083 nV/rtHz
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
     - 131.2576 MHz
     - at least 100
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_gbw
     - 131.2576 MHz
     - at least 60
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_a0
     - 95.38992 dB
     - at least 80
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_closed_bw
     - 2319.375 kHz
     - at least 500
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_pm
     - 73.6588 deg
     - at least 55
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_noise
     - 11.00202 nV/rtHz
     - at most 18
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_current
     - 451.7149 uA
     - at most 550
     - met
     - extracted
   * - ff_wcs
     - amp
     - amp_rest
     - 0.5902234 V
     - at least 0.6, at most 0.8
     - missed
     - extracted
   * - ff_wcs
     - amp
     - amp_swing
     - 0.0934085 %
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
     - 1369.722 kHz
     - at least 500
     - met
     - schematic
   * - ff_wcs
     - loop
     - phase_margin
     - 76.0996 deg
     - at least 55
     - met
     - schematic
   * - ff_wcs
     - loop
     - loop_gain_dc
     - 56.67111 dB
     - at least 40
     - met
     - schematic
   * - ff_wcs
     - noise
     - noise_100k
     - 17.97664 nV/rtHz
     - at most 30
     - met
     - schematic
   * - ff_wcs
     - trim
     - trim_range
     - 13.02204 mV
     - at least 10
     - met
     - schematic

136 rows ran, and 4 missed or were not measured.

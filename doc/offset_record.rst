Offset record
=============

The search runs once at start-up, so the trimmed offset of every pixel must
hold at the corner where it runs. CI samples mismatch at typical only. This
record runs the calibration bench over the fixed mismatch samples at every
corner, from a starting offset of -4 mV and of +4 mV. Sample N is the kit's
mismatch draw with seed N. The trim quantises the offset to half an LSB
(about 0.20 mV), so about 0.05 mV of the 0.25 mV stretch row is left for the
comparator, the settling and the measurement.

Written by ``make offset-record`` (scripts/offset_record.tcl) on 2026-12-24 at commit ba2430a,
from ``signoff sim signoff/parix.toml cal --corner CORNER --samples 20
--at start_offset=START``, with the drawn cells extracted and the others on
their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst trimmed (mV)
     - Worst sign
     - Mean trimmed (mV)
     - Over 0.25 mV
     - Over 0.5 mV
     - Sigma before trim (mV)
     - Mean before trim (mV)
   * - typical
     - 0.256
     - +4 mV
     - 0.116
     - 1 of 40
     - 0 of 40
     - 0.263
     - 0.145
   * - slow
     - 0.213
     - -4 mV
     - 0.105
     - 0 of 40
     - 0 of 40
     - 0.247
     - 0.273
   * - fast
     - 0.230
     - -4 mV
     - 0.108
     - 0 of 40
     - 0 of 40
     - 0.292
     - -0.051
   * - slow_cold
     - 0.237
     - +4 mV
     - 0.099
     - 0 of 40
     - 0 of 40
     - 0.287
     - 0.265
   * - fast_hot_low
     - 0.249
     - +4 mV
     - 0.112
     - 0 of 40
     - 0 of 40
     - 0.253
     - -0.041

The worst trimmed offset over every corner, sample and sign is 0.256 mV, at typical.

.. list-table:: Trimmed offset of each sample, mV, from -4 mV / +4 mV
   :header-rows: 1

   * - Sample
     - typical
     - slow
     - fast
     - slow_cold
     - fast_hot_low
   * - 1
     - 0.047 / 0.031
     - 0.100 / 0.109
     - 0.045 / 0.200
     - 0.039 / 0.155
     - 0.133 / 0.194
   * - 2
     - 0.066 / 0.256
     - 0.027 / 0.015
     - 0.149 / 0.135
     - 0.080 / 0.142
     - 0.226 / 0.059
   * - 3
     - 0.075 / 0.183
     - 0.162 / 0.058
     - 0.014 / 0.153
     - 0.133 / 0.090
     - 0.146 / 0.066
   * - 4
     - 0.068 / 0.186
     - 0.213 / 0.104
     - 0.056 / 0.099
     - 0.045 / 0.082
     - 0.075 / 0.152
   * - 5
     - 0.027 / 0.014
     - 0.108 / 0.123
     - 0.026 / 0.133
     - 0.103 / 0.167
     - 0.199 / 0.142
   * - 6
     - 0.134 / 0.028
     - 0.181 / 0.116
     - 0.077 / 0.143
     - 0.163 / 0.201
     - 0.072 / 0.160
   * - 7
     - 0.167 / 0.113
     - 0.105 / 0.152
     - 0.210 / 0.011
     - 0.096 / 0.039
     - 0.015 / 0.179
   * - 8
     - 0.176 / 0.191
     - 0.122 / 0.025
     - 0.230 / 0.015
     - 0.111 / 0.045
     - 0.016 / 0.005
   * - 9
     - 0.218 / 0.199
     - 0.180 / 0.077
     - 0.125 / 0.054
     - 0.223 / 0.021
     - 0.023 / 0.013
   * - 10
     - 0.066 / 0.206
     - 0.011 / 0.035
     - 0.159 / 0.076
     - 0.056 / 0.015
     - 0.231 / 0.027
   * - 11
     - 0.214 / 0.153
     - 0.186 / 0.194
     - 0.138 / 0.058
     - 0.212 / 0.011
     - 0.017 / 0.143
   * - 12
     - 0.059 / 0.002
     - 0.072 / 0.184
     - 0.170 / 0.124
     - 0.069 / 0.237
     - 0.198 / 0.147
   * - 13
     - 0.193 / 0.185
     - 0.175 / 0.005
     - 0.135 / 0.047
     - 0.203 / 0.017
     - 0.009 / 0.068
   * - 14
     - 0.011 / 0.061
     - 0.075 / 0.116
     - 0.068 / 0.206
     - 0.034 / 0.122
     - 0.191 / 0.115
   * - 15
     - 0.097 / 0.111
     - 0.006 / 0.125
     - 0.177 / 0.016
     - 0.079 / 0.041
     - 0.139 / 0.249
   * - 16
     - 0.183 / 0.120
     - 0.091 / 0.106
     - 0.147 / 0.153
     - 0.186 / 0.099
     - 0.065 / 0.061
   * - 17
     - 0.184 / 0.018
     - 0.169 / 0.163
     - 0.160 / 0.163
     - 0.117 / 0.156
     - 0.078 / 0.229
   * - 18
     - 0.076 / 0.143
     - 0.000 / 0.008
     - 0.135 / 0.041
     - 0.023 / 0.138
     - 0.119 / 0.006
   * - 19
     - 0.089 / 0.078
     - 0.155 / 0.155
     - 0.011 / 0.125
     - 0.097 / 0.024
     - 0.078 / 0.209
   * - 20
     - 0.006 / 0.198
     - 0.114 / 0.070
     - 0.099 / 0.030
     - 0.016 / 0.062
     - 0.177 / 0.059

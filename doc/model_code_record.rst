Model responsivity against overdrive code and temperature
========================================================

The Verilog-A channel is fitted to the typical corner's blocks at each
temperature and run on the channel testbench at -30 dBm available power,
one run a code. The overdrive is 40 mV times (code + 1) above the replica
threshold, so the responsivity falls with the code as the channel leaves
moderate inversion.

Written by ``make model-code-record`` (scripts/model_record.tcl) on 2026-12-23.
The fits read the header and cells of ``signoff sim signoff/parix.toml model
--corner typical``, with parix_amp, parix_fb and parix_dac extracted and the
other cells from their schematics.

.. list-table:: Responsivity of the model
   :header-rows: 1

   * - Code
     - Temperature (C)
     - Responsivity (kV/W)
   * - 0
     - -40
     - 674.6
   * - 1
     - -40
     - 462.4
   * - 2
     - -40
     - 285.7
   * - 3
     - -40
     - 189.4
   * - 4
     - -40
     - 139.2
   * - 5
     - -40
     - 108.9
   * - 6
     - -40
     - 94.4
   * - 7
     - -40
     - 80.6
   * - 0
     - 27
     - 545.4
   * - 1
     - 27
     - 391.8
   * - 2
     - 27
     - 261.1
   * - 3
     - 27
     - 180.5
   * - 4
     - 27
     - 131.6
   * - 5
     - 27
     - 103.0
   * - 6
     - 27
     - 90.2
   * - 7
     - 27
     - 76.7
   * - 0
     - 125
     - 404.1
   * - 1
     - 125
     - 306.9
   * - 2
     - 125
     - 220.0
   * - 3
     - 125
     - 159.1
   * - 4
     - 125
     - 118.0
   * - 5
     - 125
     - 93.4
   * - 6
     - 125
     - 76.5
   * - 7
     - 125
     - 64.6

Three points are checked against the transistor channel
(``signoff sim signoff/parix.toml channel --corner typical --at ov_code=CODE --at temp=T``).

.. list-table:: Transistor checks
   :header-rows: 1

   * - Code
     - Temperature (C)
     - Model (kV/W)
     - Transistors (kV/W)
     - Difference (dB)
   * - 0
     - 27
     - 545.4
     - 310.0
     - 4.91
   * - 7
     - -40
     - 80.6
     - 90.6
     - -1.02
   * - 4
     - 125
     - 118.0
     - 121.2
     - -0.23

Model responsivity against available power
==========================================

The Verilog-A channel is fitted to the typical corner's blocks and run on the
channel testbench at overdrive code 4, with the available power of the keyed
carrier swept. The output rests near vcmp and steps down with the rectified
signal, so the responsivity stays flat until the step reaches the lower
output swing, where it compresses.

Written by ``make model-power-record`` (scripts/model_record.tcl) on 2026-12-23.
The fit reads the header and cells of ``signoff sim signoff/parix.toml model
--corner typical``, with parix_amp, parix_fb and parix_dac extracted and the
other cells from their schematics.

.. list-table:: Responsivity of the model
   :header-rows: 1

   * - Available power (dBm)
     - Responsivity (kV/W)
     - Output step (mV)
   * - -50
     - 132.2
     - 1.3
   * - -45
     - 133.4
     - 4.2
   * - -40
     - 133.4
     - 13.3
   * - -35
     - 133.5
     - 42.2
   * - -30
     - 131.6
     - 131.6
   * - -27
     - 137.4
     - 274.2
   * - -25
     - 136.3
     - 430.9
   * - -23
     - 131.4
     - 658.8
   * - -21
     - 83.9
     - 666.1
   * - -20
     - 66.6
     - 666.1
   * - -19
     - 52.9
     - 666.1
   * - -17
     - 33.4
     - 666.1
   * - -15
     - 21.1
     - 666.1

Three points are checked against the transistor channel
(``signoff sim signoff/parix.toml channel --corner typical --at pavail=WATTS --at temp=27``).

.. list-table:: Transistor checks
   :header-rows: 1

   * - Available power (dBm)
     - Model (kV/W)
     - Transistors (kV/W)
     - Difference (dB)
   * - -40
     - 133.4
     - 133.6
     - -0.01
   * - -25
     - 136.3
     - 135.2
     - 0.07
   * - -20
     - 66.6
     - 70.7
     - -0.52

Model noise-equivalent power
============================

The noise-equivalent power is the model's output noise density over its
responsivity at -30 dBm, code 4, typical corner. The input noise is referred
to the antenna through the 92 ohm source. The readout's white and 1/f noise
are fitted to the transistor channel at 10 and 100 kHz, and the antenna and
detector channel add their thermal noise in the model itself. Above the
readout's pole the output noise falls, so the noise-equivalent power is only
meaningful within the readout's bandwidth.

Written by ``make model-nep-record`` (scripts/model_record.tcl) on 2026-12-23.
The fit reads the header and cells of ``signoff sim signoff/parix.toml model
--corner typical``, with parix_amp, parix_fb and parix_dac extracted and the
other cells from their schematics. The model's responsivity is
131.6 kV/W.

.. list-table:: Noise of the model
   :header-rows: 1

   * - Frequency (Hz)
     - Input noise (nV/rtHz)
     - NEP (pW/rtHz)
   * - 1000
     - 91.46
     - 69.38
   * - 1778
     - 69.56
     - 52.77
   * - 3162
     - 53.44
     - 40.54
   * - 5623
     - 41.72
     - 31.65
   * - 1e+04
     - 33.37
     - 25.31
   * - 1.778e+04
     - 27.58
     - 20.92
   * - 3.162e+04
     - 23.72
     - 17.99
   * - 5.623e+04
     - 21.24
     - 16.10
   * - 1e+05
     - 19.71
     - 14.93
   * - 1.778e+05
     - 18.81
     - 14.19
   * - 3.162e+05
     - 18.31
     - 13.65
   * - 5.623e+05
     - 18.12
     - 13.02
   * - 1e+06
     - 18.29
     - 11.84
   * - 1.778e+06
     - 19.27
     - 9.59
   * - 3.162e+06
     - 22.23
     - 6.57
   * - 5.623e+06
     - 29.64
     - 3.95
   * - 1e+07
     - 45.05
     - 2.25

Three points are checked against the transistor channel: the input noise at
1 kHz and 1 MHz from the fit's own noise run of the channel's analog part
(code held at mid-scale, as in the noise testbench), and the noise-equivalent
power at 100 kHz from that noise and the transistor channel's responsivity in
the model testbench's own run. The 10 and 100 kHz points are the fit's own, so they
are not checks.

.. list-table:: Transistor checks
   :header-rows: 1

   * - Point
     - Model
     - Transistors
     - Difference (%)
   * - Input noise at 1 kHz (nV/rtHz)
     - 91.46
     - 81.24
     - 12.6
   * - Input noise at 1 MHz (nV/rtHz)
     - 18.29
     - 15.88
     - 15.2
   * - NEP at 100 kHz (pW/rtHz)
     - 14.93
     - 14.84
     - 0.6

Replica record
==============

The gate bias copies the threshold of a replica built from detector-sized
units, so a pixel's responsivity spreads with the mismatch between the
replica and its own detector. This record runs the whole channel at the
typical corner over the fixed mismatch samples, at overdrive code 0 (40 mV),
where a threshold error weighs most, and at code 4 (200 mV), the operating
point. Sample N is the kit's mismatch draw with seed N.

Written by ``make replica-record`` (scripts/replica_record.tcl) on 2026-12-23,
from ``signoff sim signoff/parix.toml channel --corner typical --samples 20
--at ov_code=CODE --at temp=27``, schematic netlists except the cells with a layout key.

.. list-table::
   :header-rows: 1

   * - Code
     - Nominal (kV/W)
     - Mean (kV/W)
     - Sigma (kV/W)
     - Sigma/mean
     - Lowest (kV/W)
     - Highest (kV/W)
   * - 0
     - 309.9
     - 309.1
     - 22.53
     - 7.3%
     - 258.7
     - 349.5
   * - 4
     - 132.5
     - 132.4
     - 11.65
     - 8.8%
     - 110.1
     - 153.3

.. list-table:: Responsivity of each sample, kV/W
   :header-rows: 1

   * - Sample
     - Code 0
     - Code 4
   * - 1
     - 274.9
     - 113.2
   * - 2
     - 308.9
     - 128.7
   * - 3
     - 349.5
     - 153.3
   * - 4
     - 281.2
     - 123.6
   * - 5
     - 326.2
     - 148.1
   * - 6
     - 322.3
     - 136.8
   * - 7
     - 326.8
     - 142.4
   * - 8
     - 285.0
     - 119.2
   * - 9
     - 292.8
     - 120.2
   * - 10
     - 300.8
     - 130.4
   * - 11
     - 309.0
     - 125.0
   * - 12
     - 300.5
     - 127.2
   * - 13
     - 258.7
     - 110.1
   * - 14
     - 318.0
     - 145.7
   * - 15
     - 322.2
     - 133.9
   * - 16
     - 333.2
     - 141.7
   * - 17
     - 311.1
     - 134.4
   * - 18
     - 323.8
     - 140.5
   * - 19
     - 302.5
     - 132.3
   * - 20
     - 334.7
     - 141.2

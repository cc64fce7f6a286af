Replica record
==============

The gate bias copies the threshold of a replica built from detector-sized
units, so a pixel's responsivity spreads with the mismatch between the
replica and its own detector. This record runs the whole channel at the
typical corner over the fixed mismatch samples, at overdrive code 0, the
lowest, where a threshold error weighs most, and at code 4 (about 200 mV), the operating
point. Sample N is the kit's mismatch draw with seed N.

Written by ``make replica-record`` (scripts/replica_record.tcl) on 2026-12-24 at commit 304c058,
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
     - 273.2
     - 272.3
     - 10.57
     - 3.9%
     - 247.4
     - 289.6
   * - 4
     - 115.6
     - 114.7
     - 4.65
     - 4.1%
     - 104.1
     - 121.9

.. list-table:: Responsivity of each sample, kV/W
   :header-rows: 1

   * - Sample
     - Code 0
     - Code 4
   * - 1
     - 247.4
     - 104.1
   * - 2
     - 262.2
     - 110.8
   * - 3
     - 280.3
     - 118.6
   * - 4
     - 277.9
     - 117.9
   * - 5
     - 289.6
     - 121.9
   * - 6
     - 281.8
     - 117.3
   * - 7
     - 259.2
     - 110.7
   * - 8
     - 270.0
     - 110.4
   * - 9
     - 259.3
     - 107.4
   * - 10
     - 285.0
     - 117.9
   * - 11
     - 274.4
     - 113.0
   * - 12
     - 273.6
     - 116.3
   * - 13
     - 264.2
     - 110.5
   * - 14
     - 282.4
     - 121.2
   * - 15
     - 279.8
     - 118.2
   * - 16
     - 262.9
     - 112.2
   * - 17
     - 269.7
     - 115.5
   * - 18
     - 274.7
     - 117.6
   * - 19
     - 271.0
     - 115.0
   * - 20
     - 281.0
     - 117.9

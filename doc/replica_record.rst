Replica record
==============

The gate bias copies the threshold of a replica built from detector-sized
units, so a pixel's responsivity spreads with the mismatch between the
replica and its own detector. This record runs the whole channel at the
typical corner over the fixed mismatch samples, at overdrive code 0 (40 mV),
where a threshold error weighs most, and at code 4 (200 mV), the operating
point. Sample N is the kit's mismatch draw with seed N.

Written by ``make replica-record`` (scripts/replica_record.tcl) on 2026-12-24 at commit de64fc8,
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
     - 318.5
     - 323.8
     - 26.64
     - 8.2%
     - 289.7
     - 398.6
   * - 4
     - 133.4
     - 134.3
     - 11.14
     - 8.3%
     - 117.8
     - 155.5

.. list-table:: Responsivity of each sample, kV/W
   :header-rows: 1

   * - Sample
     - Code 0
     - Code 4
   * - 1
     - 289.7
     - 117.8
   * - 2
     - 339.6
     - 137.5
   * - 3
     - 347.4
     - 152.7
   * - 4
     - 304.7
     - 129.9
   * - 5
     - 314.9
     - 143.6
   * - 6
     - 346.6
     - 135.9
   * - 7
     - 345.2
     - 142.9
   * - 8
     - 307.4
     - 126.0
   * - 9
     - 313.1
     - 120.5
   * - 10
     - 302.6
     - 123.2
   * - 11
     - 308.2
     - 120.7
   * - 12
     - 292.8
     - 125.8
   * - 13
     - 300.1
     - 122.4
   * - 14
     - 337.5
     - 145.5
   * - 15
     - 353.4
     - 142.8
   * - 16
     - 323.9
     - 133.6
   * - 17
     - 315.6
     - 136.8
   * - 18
     - 299.0
     - 129.1
   * - 19
     - 398.6
     - 155.5
   * - 20
     - 335.9
     - 144.0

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
     - 310.0
     - 309.8
     - 23.37
     - 7.5%
     - 259.0
     - 352.3
   * - 4
     - 132.5
     - 132.7
     - 12.03
     - 9.1%
     - 110.2
     - 154.7

.. list-table:: Responsivity of each sample, kV/W
   :header-rows: 1

   * - Sample
     - Code 0
     - Code 4
   * - 1
     - 271.1
     - 111.6
   * - 2
     - 312.4
     - 129.8
   * - 3
     - 352.3
     - 154.7
   * - 4
     - 280.0
     - 123.1
   * - 5
     - 329.5
     - 149.1
   * - 6
     - 320.6
     - 136.5
   * - 7
     - 329.7
     - 144.2
   * - 8
     - 285.3
     - 119.3
   * - 9
     - 294.4
     - 120.9
   * - 10
     - 300.6
     - 130.2
   * - 11
     - 313.1
     - 126.7
   * - 12
     - 305.3
     - 129.3
   * - 13
     - 259.0
     - 110.2
   * - 14
     - 320.0
     - 146.6
   * - 15
     - 317.9
     - 131.6
   * - 16
     - 333.0
     - 141.6
   * - 17
     - 308.0
     - 132.9
   * - 18
     - 326.4
     - 141.4
   * - 19
     - 301.9
     - 132.0
   * - 20
     - 336.0
     - 141.7

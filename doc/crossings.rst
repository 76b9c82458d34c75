Crossings
=========

The locked corners pair each MOS corner with one supply, one temperature and one resistor corner. The crossings
below combine them otherwise, and each block's shortest bench runs there once, outside CI, by ``make crossings``.
The corners are defined in ``offline/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot_high
     - ss
     - 1.32
     - 125
     - wcs
   * - ff_cold_low
     - ff
     - 1.08
     - -40
     - bcs
   * - ss_bcs
     - ss
     - 1.08
     - 125
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - -40
     - wcs

A row that fixes its own supply or temperature keeps them at a crossing. The critical charge therefore ran at
125 C at every crossing, the read SNM at 1.08 V and both temperature ends, the read access at 1.08 V and both ends,
and the standby current at 1.32 V and 125 C. The sense split ran at each crossing's own supply and temperature. The
write margin bench sets the wcs sheet resistance itself, so it ran at the two wcs crossings only.

Results
-------

All of them came from ``make crossings`` on 2026-12-23, which ran
``signoff sim -j 8 --out build/crossings/hardness offline/crossings.toml qcrit snm access standby --corner
ss_hot_high,ff_cold_low,ss_bcs,ff_wcs`` and ``signoff sim -j 8 --out build/crossings/write offline/crossings.toml
write_margin --corner ss_hot_high,ff_wcs``. Every bench ran and none failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_high
     - ff_cold_low
     - ss_bcs
     - ff_wcs
     - Limit
   * - Critical charge, least node, self-limiting, 125 C (fC)
     - 82.7
     - 50.0
     - 40.5
     - 106.6
     - at least 20 (stretch 40)
   * - Critical charge, least node, double exponential, 125 C (fC)
     - 296.3
     - 59.3
     - 41.7
     - 514.7
     - at least 20
   * - Read access, 1.08 V, worse end (ns)
     - 2.78
     - 1.94
     - 2.80
     - 1.94
     - at most 5 (stretch 3)
   * - Read SNM, least of 40 samples, 1.08 V (mV)
     - 184.2
     - 119.9
     - 184.2
     - 119.9
     - at least 100
   * - Hold SNM, least of 40 samples, 1.08 V (mV)
     - 413.2
     - 366.6
     - 413.2
     - 366.6
     - at least 150
   * - Bitline split at sense enable, own supply and temperature (mV)
     - 391
     - 422
     - 384
     - 440
     - at least 100
   * - Standby current, 1.32 V, 125 C (uA)
     - 0.130
     - 1.887
     - 0.130
     - 1.887
     - at most 2
   * - Write margin, least of 40 samples (ns)
     - 6.99
     - not run
     - not run
     - 6.11
     - at least 0

The SNM bench holds only the bitcell, whose margins do not depend on the resistor corner, so the crossings repeat
the ss and ff figures. The same holds for the standby current, which at 1.32 V and 125 C depends on the MOS corner
alone.

Cases near a limit
------------------

Two cases come within 10% of a row's limit, both of them stretch rows. The crossing of ss MOS with bcs rhigh at
125 C leaves the least critical charge at 40.5 fC, 1.2% above the 40 fC of the stretch row, on the cell and the
output latch alike, and leaves the read access at 2.80 ns, 6.6% inside the 3 ns of the stretch row. Both are listed
in ``signoff/pending``, because the crossing is not one of the configuration's corners. The standby current at
ff, 125 C, 1.32 V (1.887 uA, 5.6% inside the limit) is the row's own corner and is held there by CI.

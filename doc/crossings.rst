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

All of them came from ``make crossings JOBS=3`` on 257963d, the redrawn column with 40 um cell resistors, run on
2026-12-24 beside a CI run. It ran ``signoff sim -j 3 --out build/crossings/hardness offline/crossings.toml qcrit
snm access standby --corner ss_hot_high,ff_cold_low,ss_bcs,ff_wcs`` and ``signoff sim -j 3 --out
build/crossings/write offline/crossings.toml write_margin --corner ss_hot_high,ff_wcs``. Every bench ran and none
failed. The bitcell, precharge, write driver and sense amplifier were the extracted drawings, and the decoder,
timing block and control latches their schematics, as in CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_high
     - ff_cold_low
     - ss_bcs
     - ff_wcs
     - Limit
   * - Critical charge, least node, self-limiting, 125 C (fC)
     - 80.92
     - 47.61
     - 39.83
     - 101.5
     - at least 20 (stretch 40)
   * - Critical charge, least node, double exponential, 125 C (fC)
     - 293.1
     - 63.66
     - 49.09
     - 439.9
     - at least 20
   * - Read access, 1.08 V, worse end (ns)
     - 3.22
     - 2.24
     - 3.27
     - 2.24
     - at most 5 (stretch 3)
   * - Read SNM, least of 40 samples, 1.08 V (mV)
     - 175.2
     - 110.9
     - 175.2
     - 110.9
     - at least 100
   * - Hold SNM, least of 40 samples, 1.08 V (mV)
     - 404.7
     - 357.5
     - 404.7
     - 357.5
     - at least 150
   * - Bitline split at sense enable, own supply and temperature (mV)
     - 282
     - 211
     - 227
     - 267
     - at least 100
   * - Standby current, 1.32 V, 125 C (uA)
     - 0.120
     - 1.845
     - 0.120
     - 1.845
     - at most 2
   * - Write margin, least of 40 samples (ns)
     - 7.19
     - not run
     - not run
     - 6.48
     - at least 0

The SNM bench holds only the bitcell, whose margins do not depend on the resistor corner, so the crossings repeat
the ss and ff figures. The same holds for the standby current, which at 1.32 V and 125 C depends on the MOS corner
alone. The read access at ss_hot_high is that of the locked ss corner, because the row fixes 1.08 V and the
resistor corner there is the locked one.

Cases near a limit
------------------

The crossing of ss MOS with bcs rhigh at 125 C leaves the least critical charge at 39.83 fC, 0.4% under the 40 fC
of the stretch row qcrit_stretch (the cell's node; the latches held at least that charge), and the read access at
3.27 ns, 9% over the 3 ns of the stretch row, which the locked ss corner misses too (3.22 ns). Both stand in
``signoff/pending``, because the crossing is not one of the configuration's corners. The resistor sweep in the
design notes gives the length that would meet 40 fC there (44 um) and the write time it costs. The standby current
at ff, 125 C, 1.32 V (1.845 uA, 7.8% inside the limit) is the row's own corner and is held there by CI. The least
read SNM (110.9 mV at ff, 125 C) is 10.9% above its limit, at the row's own corner.

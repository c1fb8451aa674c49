Crossing runs
=============

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the five sign-off corners leave out, with nominal devices (no mismatch).
The drawn cell and column were extracted (capacitance only), and every other block was simulated from its schematic.
The runs used `signoff sim` with a scratch configuration that defines these corners and the benches below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - slow and cold
     - ss, 1.0 V, -40 C, wcs
   * - fast and hot at low supply
     - ff, 1.0 V, 125 C, bcs
   * - slow devices against fast passives
     - ss, 1.0 V, -40 C, bcs
   * - fast devices against slow passives
     - ff, 1.32 V, 125 C, wcs

.. list-table::
   :header-rows: 1

   * - Bench (block)
     - Figure
     - ss, 1.0 V, -40 C
     - ff, 1.0 V, 125 C
     - ss, bcs
     - ff, wcs
   * - rowwrite (cell, rowsupply, writedrv, precharge)
     - worst write, slow writes
     - 0.60 ns, 0
     - 0.36 ns, 0
     - 0.61 ns, 0
     - 0.21 ns, 0
   * - upsetmc (cell on its row rail)
     - worst recovery, cases late
     - 0.112 ns, 0
     - 0.104 ns, 0
     - 0.131 ns, 0
     - 0.049 ns, 0
   * - sensemargin (senseamp)
     - wrong reads at 120 mV
     - 0
     - 0
     - 0
     - 0
   * - rsnm (cell)
     - read noise margin
     - 302 mV
     - 273 mV
     - 302 mV
     - 338 mV
   * - column (bitcol)
     - bitline split
     - 1001 mV
     - 988 mV
     - 1001 mV
     - 1305 mV

No block stopped working or missed a row at these crossings, so no case was added as a row.
The cell and the column contain no kit capacitor or resistor, so the passive corner moves only the kit's wire-load estimates (cparasitic) in the row write bench.
The macro, access, power and sequencer benches were not run at these crossings. The access bench already runs ss at -40 C and 125 C and fs at both temperatures in CI.

Crossing runs
=============

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the five sign-off corners leave out, with nominal devices (no mismatch).
The drawn cell, column and replica column were extracted (capacitance only), and every other block was simulated from its schematic.
The runs used `signoff sim` with a scratch configuration that defines these corners and the benches below, on the working tree of the revision with the replica-timed read and the folded access devices.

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
   * - replicamc (decoder, replica column, replica_stop)
     - split at SAE, reads of 1 and 0
     - 147 mV
     - 215 mV
     - 139 mV
     - 332 mV
   * - rowwrite (cell, rowsupply, writedrv, precharge)
     - worst write, slow writes
     - 0.65 ns, 0
     - 0.37 ns, 0
     - 0.65 ns, 0
     - 0.24 ns, 0
   * - upsetmc (cell on its row rail)
     - worst recovery, cases late
     - 0.126 ns, 0
     - 0.098 ns, 0
     - 0.126 ns, 0
     - 0.052 ns, 0
   * - rsnm (cell)
     - read noise margin
     - 304 mV
     - 271 mV
     - 304 mV
     - 337 mV
   * - column (bitcol, both temperatures)
     - bitline split 1.5 ns after the wordline
     - 1003 mV
     - 990 mV
     - 1003 mV
     - 1308 mV
   * - sensemargin (senseamp)
     - wrong reads at 120 mV
     - 0
     - 0
     - 0
     - 0

The sense amplifier did not change in this revision, so its line is the earlier crossing run's.
The replica bench reads lower than the access bench at the same corner (147 against about 200 mV at ss, -40 C), because its reads start from a precharged state with PWL controls and SAE 2.0 ns after WLEN. Its 139 mV at ss against fast passives is over the 120 mV of its own row.
No block stopped working or missed a row at these crossings.
The cell and the columns contain no kit capacitor or resistor, so the passive corner moves only the kit's wire-load estimates (cparasitic).
The macro, access, power and sequencer benches were not run at these crossings. The access bench already runs ss, sf and fs at -40 C and 125 C in CI.

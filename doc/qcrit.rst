Critical charge
===============

The critical charge of a case is the least charge a struck node that upsets the rhbd10t cell.
We find it for every storage node and every node pair, both stored values, at each of the five sign-off corners at the corner's own supply and temperature.
The table is written by ``make qcrit`` to qcrit/qcrit.csv, which the macro model reads, and a CI bench checks it against the cell at every corner.

Strike
------

Each case is one strikerow of the upset bench, taken from benches/make_decks.py as it stands: the extracted cell on a precharged bitline pair with an idle write driver, and the row's other 15 cells and its header on the same rail.
The strike is the same double exponential (2 ps rise, 50 ps fall), starts at 3 ns on a forced time point and pulls each struck node towards the other rail.
The deck keeps the upset bench's tolerances (gear, reltol 1e-4, trtol 1, 50 ps step limit) and runs 20 ns past the strike.

The end state of the struck cell is classed by the upset bench's bands, 10% of VDD from a rail:

.. list-table::
   :header-rows: 1

   * - Class
     - End state
   * - held
     - every node in band of its stored level, and the first neighbour on the rail too
   * - flip
     - every node in band of the other stored level
   * - x
     - any other state, such as nodes left between the rails when every device is off, or a neighbour that lost its data
   * - failed
     - ngspice stopped or complained, a line of its output could not be read, or the row was out of band before the strike

Search
------

All cases of a corner share one deck, each with its own trial charge.
The first run strikes every case at 128 fC, and a case that holds there is recorded as none.
The others are bisected between 0 and 128 fC in 8 further runs, so the recorded charge is the least charge seen to upset, at most 0.5 fC above the true threshold.
A failed row stops its case, keeps the bracket it had, and is written as ``failures included`` in the note, and ``make qcrit`` then exits non-zero after writing the table.

The search runs as a command bench of a scratch configuration (build/qcrit/search.toml) that includes signoff/baolatch.toml, so signoff supplies the corner's models and the extracted cell exactly as for the upset bench.
The five corners run side by side, one ngspice each.

Table
-----

Lines starting with ``#`` are comments.

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - corner, temp
     - tt, ss, ff, sf or fs, at its own temperature (C)
   * - nodes
     - I1 to I4, or a pair with the lower index first (I1+I4)
   * - stored
     - 1 for I1 = I3 = 1 and I2 = I4 = 0, else 0
   * - qcrit_fc
     - critical charge a struck node (fC), empty for none
   * - above
     - class at the recorded charge: flip, x, or none when nothing upset up to 128 fC
   * - steps
     - bisection steps run (0 for none)
   * - note
     - protected pair, held at 128 fC, or the failures met

Check in CI
-----------

The qcrit bench (benches/qcrit_check.py) reads the corner's rows and strikes each single-node case and each protected pair 1 fC below and 1 fC above its recorded charge, or at 128 fC alone for a none case, in one deck.
It prints the number of strikes whose outcome differs from the table (held below, upset above) as ``disagreements``, and the largest and smallest recorded charges it used.
A missing corner, a row at another temperature, a row with failures, or a table it can't read stops it with a non-zero exit, as does a failed simulation.
The 1 fC margin is twice the search's resolution, because the check's deck holds other rows than the search's and all rows of a deck share its time steps.
The table is not rebuilt in CI, so any change to the cell, its neighbours on the strikerow or the corners needs a new ``make qcrit`` before the check can agree.

Results
-------

The table in the tree comes from one ``make qcrit`` on the cell with P2 at 7 um, which took 10.2 min for the five corners side by side, with no failure.
A table made with P2 at 6 um disagreed with the cell at 8 um in 5 to 7 strikes of the qcrit bench at every corner, every one a strike above the recorded charge that held, so the bench does see a stale table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest protected pair
     - Lowest single node
     - Lowest of all
   * - tt, 27 C
     - 34.5 fC, <I1,I2> storing 0 (x)
     - 57.5 fC, I3 storing 0
     - 26.5 fC, <I3,I4> storing 1 (x)
   * - ss, -40 C
     - 17.5 fC, <I1,I2> storing 0 (x)
     - 35 fC, I3 storing 0
     - 13.5 fC, <I3,I4> storing 1 (x)
   * - ff, 125 C
     - 49.5 fC, <I1,I2> storing 0 (x)
     - 85.5 fC, I3 storing 0
     - 38.5 fC, <I3,I4> storing 1 (x)
   * - sf, -40 C
     - 21.5 fC, <I1,I2> storing 0 (x)
     - 47 fC, I3 storing 0
     - 17 fC, <I3,I4> storing 1 (x)
   * - fs, 125 C
     - 23.5 fC, <I1,I2> storing 0 (x)
     - 39 fC, I3 storing 0
     - 18.5 fC, <I3,I4> storing 1 (x)

Four single-node cases held at 128 fC at every corner (I1 and I2 storing 0, I3 and I4 storing 1).
Every other single-node case flips at 35 fC or more, over the 30 fC of the single-node row.
<I1,I2> storing 0 is the weakest protected pair at every corner. At ss it upsets at 17.5 fC, which is why the 18 fC row is not met there.
The weakest case of all is the unprotected <I3,I4> storing 1, at 13.5 fC at ss, below the 15 fC at which the upset bench prints it.

Limits of the method
--------------------

- Bisection assumes that a case which holds at some charge holds at every smaller one. The search does not test between its trials, and the CI check only looks 1 fC either side.
- The eight unprotected pair cases are searched and tabled, but not checked in CI.
- Only the corners' own temperatures are searched, while the upset rows also run each corner at -40 and 125 C.
- Charges above 128 fC are not searched, so none means no upset up to 128 fC.

Cell sizing search
==================

The sizing search looks for the rhbd10t sizes that give the least row-write charge at tt while the cell still keeps its rows.
It is run by ``make cellsearch`` outside CI, and cellsearch/search.py writes its results to cellsearch/table.csv.

Grid
----

Four groups of devices are varied together, 16 candidates in all, and N1, N3 and N4 stay at 1.5 um.
Every device is 0.13 um long.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Widths
   * - holders
     - P1, P3, P4
     - 3 and 4 um
   * - P2
     - P2
     - 6 and 7 um
   * - N2
     - N2
     - 1.5 and 2 um
   * - access
     - N5, N6
     - 2 and 3 um

The current cell (holders 4 um, P2 7 um, N2 2 um, access 3 um) is one of the candidates and is the reference.
Each PMOS width must split into two equal fingers on the 5 nm grid, because layout/bitcol.py folds every PMOS of the cell in two.
The junctions of every resized device follow the cell's plan, ad = as = w x 0.34 um and pd = ps = 2 (w + 0.34 um).

A candidate is named after its widths in um, so h4-p7-n2-a3 is the current cell.

Method
------

Candidates are not drawn, so every run is on the schematic cell (``signoff sim --schematic``).
Each candidate gets its own copy of cells/, benches/ and signoff/ under build/cellsearch/NAME/, with the copy's cells/rhbd10t.spice rewritten to its sizes.
The upset, mismatch upset, row write and read noise margin decks are written in the copy by the copy's benches/make_decks.py, and signoff runs from inside the copy, so the working tree is not touched.
The other decks of the copy are left as they were copied, because the search does not run them.
The row write deck's loads for the 15 unselected cells of a column are sized from the cell's access devices, and the search checks that they follow the candidate's access width.

Every run uses signoff's default seed, so a sample is the same draw for every candidate.
No run has a time limit of the search's own, and at most 4 cores are used at a time.

Stages
------

Stage 1 runs every candidate with nominal devices.

.. list-table::
   :header-rows: 1

   * - Bench
     - Conditions
     - Judged by
   * - rowwrite
     - tt, 27 C
     - nothing, gives the charge (rail, cells, drivers and restore for the write of 0)
   * - rowwrite
     - ss, sf and fs at -40 C
     - row_write
   * - upset
     - ss at -40 C and fs at 125 C
     - snu_recovery, dnu_recovery, dnu_recovery_ns, and dnu_18fc reported
   * - rsnm
     - ss at -40 and 125 C
     - read_snm

Stage 2 runs the configured rows, with their corners, temperatures and 30 mismatch samples, for the current cell and then for the candidates that passed stage 1 with less charge than the current cell, in order of charge.
It stops at the first such candidate that keeps every row, or after four of them.
The rows run in parts, in this order: read_snm, row_write at fs, upset_mismatch at -40 C, the upset rows at every corner and both temperatures, row_write at ss and at sf, and upset_mismatch at 125 C.
The parts where the cell lost a row before (the write of 1 at fs, -40 C and the protected pair <I1,I2> at ss, -40 C) come first, so a candidate other than the current cell stops at its first failed part, and the parts after it are listed as not run.
The current cell runs every part.

dnu_18fc is reported for every candidate but does not decide the pick.
A run that crashes, or whose figures signoff does not print, fails its rows, and a row whose values in signoff's table do not number the runs expected fails as well.

Table
-----

cellsearch/table.csv holds one line per candidate, sorted by charge, with every figure it got.
A figure of a stage that was not run reads ``not run``, and the stage1 and stage2 columns give the verdict or the reason.

.. list-table::
   :header-rows: 1

   * - Columns
     - Contents
   * - charge_pc, rail_pc, cells_pc, drivers_pc, restore_pc, tt_write_ns
     - row write at tt with nominal devices, charge by path and in total (pC)
   * - nominal_slow_writes, nominal_write_ns
     - worst of the nominal row writes at ss, sf and fs, -40 C
   * - ss_*, fs_*
     - nominal upset bench at ss, -40 C and at fs, 125 C
   * - nominal_snm_mv
     - least nominal read margin at ss
   * - snm_mv, snu_ns, dnu_lost, dnu_ns, dnu18_lost, dnu18_at, late_cases, late_worst_ns, slow_writes, write_ns
     - worst over the stage 2 parts that ran (dnu18_at lists the points that lost an 18 fC case)
   * - cpu_min
     - CPU time of the candidate's runs, signoff and ngspice together

Results
-------

The search in the tree took 137.8 CPU-minutes in 36.3 min, in 93 calls of ``signoff sim``, with no failed run.
It made no pick, because on the schematic cell no candidate keeps row_write, the current cell included.
The sample counts below are from signoff's values of the stage 2 runs, under build/cellsearch/NAME/runs.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Charge at tt
     - Stage 1
     - Row write at fs, -40 C, 30 samples of 32 writes each
   * - h4-p7-n1.5-a3
     - 4.65 pC
     - pass
     - 28 samples with slow writes, 24 of them with 16 slow writes
   * - h4-p6-n1.5-a3
     - 4.69 pC
     - pass
     - 20 samples with slow writes, 16 of them with 16 slow writes
   * - h4-p7-n2-a2
     - 5.08 pC
     - pass
     - 27 samples with slow writes, 25 of them with 16 slow writes
   * - h4-p7-n2-a3 (current)
     - 5.20 pC
     - pass
     - 14 samples with slow writes, 5 of them with 16 slow writes

Every cheaper candidate that passed stage 1 lost the row write at fs, -40 C in more samples than the current cell, so none of them is better than the current cell on the row that decides.
The current cell kept every other row on the schematic, and dnu_18fc as well, at every corner and both temperatures.

Every candidate with 3 um holders failed stage 1 with 16 of the row's 32 writes slow at ss and at fs, -40 C, and h3-p7-n1.5-a2 at sf too.
With 4 um holders, 2 um access devices together with 1.5 um N2 left 16 writes slow at fs, -40 C with nominal devices, and the candidate h4-p7-n1.5-a3, which passed, already took 1.58 ns there against 0.78 ns for the current cell.
The candidates with P2 at 6 um and N2 at 2 um drew more charge than the current cell (5.35 and 5.46 pC) and were not judged further.
The h3-p6 candidates lost one 18 fC case at ss, -40 C even with nominal devices.

The cheapest candidate that passed stage 1 would save 0.55 pC (11%) of the 5.20 pC write of 0 at tt, most of it in the cells' supply.

Schematic and extracted cell
----------------------------

The sign-off rows run on the extracted cell, where the current cell meets row_write and loses one 18 fC case at ss, -40 C.
On the schematic the same rows give the opposite result for both, so the schematic does not stand for the drawn cell at this margin.
The schematic's junctions follow the plan with one diffusion strip per device, while the drawn cell folds every PMOS in two around a shared drain. Which difference decides the write was not examined.
A cheaper sizing would have to be drawn and judged on its extracted cell before it is adopted.

In cells/rhbd10t.spice, P2 carries pd = ps = 14.7 um where the plan gives 14.68 um, and the copies use 14.68 um.
The row write at fs, -40 C gave the same slow writes in samples 1 to 6 with either value.

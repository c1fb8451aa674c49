Design review
=============

The plan was reviewed before design work. Each finding below gives the failing case, its severity, what was done and what covers it now.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - Access devices on I1 and I2 leave a write of 1 over 0 with all eight holders off.
     - blocks write_time and the function rows
     - N5 from BLB to I1 and N6 from BL to I4, with N5 > P1, N6 > P4, P2 > N2 and P3 > N3.
     - access bench (write_ns); row write bench (row_write: a whole row on its rail, 30 samples at ss, sf and fs, -40 C). The static write-trip row of the first cut (37 mV to spare at fs, -40 C) was dropped, because the row header makes a static trip meaningless (design failures).
   * - DR-2
     - A 30 fC strike lets disturbed nodes settle at ratio levels, so some cases flip.
     - blocks snu_recovery and dnu_recovery
     - Cell hardened by drive, sized on the bare cell first (P 4 um, N 1.5 um).
     - upset bench at every corner, cold and hot, on the extracted cell on its row rail; make qcrit's table of critical charges at every corner, checked in CI by the qcrit bench
   * - DR-3
     - Ten flip-flops on CLK400 exceed the power budget.
     - blocks active_power
     - Johnson counter and CLK50 sampler only on CLK400, three flip-flops behind one sg13g2_lgcp_1.
     - power bench (active_uw and sequencer_uw)
   * - DR-4
     - The function bench costs 28 to 55 min a corner.
     - blocks the CI time
     - TSTEP and TMAX are set. A four-access run on the transistor sequencer took 235 s at tt, about 34 s a cycle, so the macro bench runs the sequencer RTL through d_cosim with digital clocks, and keeps the usual trtol (see the design failures). The march then took 394 s of analysis at tt, and with the even and the odd columns of row 15 run as two grouped instances (commit 536a985) 325 s in the clean-clone run of that commit. The access, power and standby benches keep the transistor sequencer.
     - the macro bench's rusage line in its run log
   * - DR-5
     - With the checkerboard alone, a decoder fault on A1 reads no error.
     - wrong main-function figure
     - March order in 64 accesses.
     - macro bench (function_tt, function_corners); the planted decoder alias fails function_tt
   * - DR-6
     - The 31 real cells misstate the leakage per bit.
     - wrong stretch figure
     - leak_na_per_bit = (periphery + 256 x cell) / 256, with lone cells in both states measured apart.
     - standby bench
   * - DR-7
     - One column loads SAE, PRE_B and WEN with a sixteenth of their load.
     - wrong read_ns
     - The access bench runs the macro's top level, so all 16 columns load the controls. Columns 0 to 14 carry the same data in its accesses and run as one instance of 15 (m = 15 on the cell, precharge, write driver and sense amplifier, whose devices take it), written from cells/baolatch.spice by benches/make_decks.py, which stops with an error where the 15 columns are not wired alike.
     - access bench
   * - DR-8
     - A free-running counter is aligned in one case of eight after reset.
     - blocks the function rows
     - The counter waits in its last and first states for CLK50, and an aligned flag gates phase 0. One idle cycle after reset.
     - tests/sequencer_tb.sv on RTL and gates; every macro deck starts with one idle cycle
   * - DR-9
     - Each registered control takes about 0.7 ns at the slow corner.
     - costs margin
     - PRE_B and SAE are driven by sg13g2_buf_16, WEN by sg13g2_buf_8.
     - access bench (read_ns)
   * - DR-10
     - The write budget spends all 2 ns on the schematic.
     - costs margin
     - Target 1.4 ns on the schematic at sf and ss, 1.0 V, -40 C.
     - access bench (write_ns)

Second review
-------------

A second reading of the plan found four more cases. Each was checked against the design as built by the shortest run that would show it.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - SR-1
     - A free-running counter released at the wrong offset never aligns, so every CLK50 edge clears the flag. An upset counter bit leaves the Johnson sequence for a closed loop of the eight unused states.
     - blocks every access after such a reset or upset
     - The counter already waits in S7 and S0 for the CLK50 sample, so it aligns from any release. Bit 2 now takes count[1] & (count[0] | count[2]), which leaves the Johnson states alone and returns every unused state to them within five steps.
     - tests/sequencer_tb.sv: reset released at 40 offsets across a cycle (RTL and gates), and each unused state forced into the counter (RTL)
   * - SR-2
     - CLK50 stops after a flagged edge, the count reaches phase 0 on its own and raises the wordline for about 2.5 ns, so a word is overwritten.
     - corrupts data
     - Already handled: the counter waits in S0 until a CLK50 sample is high, and phase 0 is gated by CLK50 itself.
     - tests/sequencer_tb.sv, stopped CLK50 and CLK50 stopped high
   * - SR-3
     - No bench runs the sense amplifier with mismatch, so an offset larger than the split passes every row.
     - wrong data in one column of several hundred
     - A fixed-seed mismatch bench of its own, and the row sense_margin in signoff/baolatch.toml.
     - sensemargin bench, 30 samples at ss, -40 and 125 C
   * - SR-4
     - Critical charges recorded outside CI go stale when the cell is resized, while every row still passes.
     - wrong model figure
     - make qcrit writes the table outside CI, and the qcrit bench strikes every single node and protected pair 1 fC below and above its recorded charge at every corner. A table made with P2 at 6 um disagreed in 5 to 7 strikes at every corner with the cell at 8 um, until make qcrit was run again.
     - qcrit bench (qcrit_agreement)

Review of the write assist
--------------------------

The revision after the first landing (a row write assist, a shorter read swing, a lower-power sequencer and a supply pin of its own for the sequencer) was reviewed in the same way. Each finding below is covered by the bench or run named, on the extracted cell and column unless stated.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RV-1
     - With all four PMOS on the row rail, the drained rail leaves the write of the inverse checkerboard half flipped at ss, 1.0 V, -40 C.
     - blocks write_time and the function rows
     - Only P1 and P4 sit on VDDC, and P2 and P3 stay on VDD. The write of 1 also needs P1 with N5 to beat N1 once the header is back, which is why P1 stays at 4 um. Once the header is back, N6 must also beat P4 (and N5 beat P1), so N5 and N6 are 3 um, which the row write under mismatch at fs, -40 C needed (see the design failures).
     - row write bench (row_write: 16 cells flipping both ways on one rail, 30 samples at ss, sf and fs, -40 C); access bench (write_time)
   * - RV-2
     - A header gated by row select and WEN stays off for the whole wordline, so write_ns becomes the header's return time.
     - blocks write_time
     - rowsupply turns the header off only from WL rising with WEN high until three inverters have passed WL (their two timed edges are 0.4 um NMOS pull-downs, so the window stretches where N5 and N6 are slow), a window of a few hundred picoseconds, so the header is back long before WL falls.
     - access bench (write_time); row write bench; macro bench (the march's inverse writes)
   * - RV-3
     - The keeper and N6 or N5 keep a bitline fight through the flip, 2 to 3 pC a write.
     - blocks active_power
     - Not removed. Smaller access devices slowed the flip and raised the charge (design failures), so N5 and N6 were not cut (they are 3 um). The power bench prints the write charge by path (rail, write drivers, precharge, sense amplifiers, control lines, decoder, and by difference the rest, which holds the cells).
     - power bench (write_*_pc); active_power is not met and is listed in signoff/pending
   * - RV-4
     - The read charge stays near its share even with a 250 mV split, because most of it is not bitline swing.
     - blocks active_power
     - The power bench prints the read charge by block. The sense amplifier was resized for a small split (its bitline load from 5.1 to 1.6 fF, its charge from 91 to 36 fC a read in its block bench at tt), with sense_margin still 0 wrong reads. The 250 mV split was not reached, because a self-timed read wordline that short did not raise row 15's wordline at ss (design failures), so the bitlines still swing fully.
     - power bench (read_*_pc); sensemargin bench (sense_margin); access bench (bitline_split)
   * - RV-5
     - A ripple divider's decode glitches after a read, and the sequencer's share is below the floor of a glitch-free counter.
     - blocks active_power, corrupts reads for the ripple variant
     - The four-bit Johnson counter and its clock gate were replaced. A two-bit Gray count on CLK400 runs through all eight phases, and two flip-flops sample CLK50 at the CLK400 falling edge, one in the middle of phases 3 and 7 and one in phases 0 and 4, each clocked through a NOR of CLK400 and the count. An edge is aligned when CLK50 changed between those two samples. With CLK50 low the count waits in phase 0 and realigns on the next rise, whose own access is skipped. CE and WE are captured at the CLK50 rise, and phase 0 is raised by CLK50 itself. Every output comes from the Gray count within two gates. The sequencer block bench read 73.4 uW at tt against 113 uW, so the 45 uW share is not met: the misaligned and stopped CLK50 cases need a count that runs through the idle phases (33 uW of the 73).
     - power bench (sequencer_uw); tests/sequencer_tb.sv on RTL and gates

Two more cases were added to the upset bench for the revision. Every case now strikes a cell on its row rail with the header and the row's other 15 cells as load, so a strike that sags the rail is seen. The four protected pairs are also struck at 18 fC a node, and their worst recovery time is a row of its own (dnu_recovery_ns, at most 2 ns).

DR-3, DR-8, SR-1 and SR-2 describe the first cut's Johnson counter. The Gray count of RV-5 keeps the behaviour they ask for, which tests/sequencer_tb.sv checks on the RTL and on the gates: reset released at 40 offsets, misaligned, stopped and stuck-high CLK50, and every out-of-sequence state of the count and the two samplers forced in phase 5 of a read.

Sign-off of the logic and the model
-----------------------------------

The flow, the reset test, the sequencer bench around the model and the model bench found two more cases.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - LM-1
     - CLK50 one CLK400 period late leaves runts on PRE_B and WEN (and, narrower, on WLEN) of the routed sequencer, because opening holds through active while the count waits.
     - can write a row at a late edge
     - The hold term of opening takes aligned too.
     - flow bench (late_clk50_runts, late_clk50_levels on the routed netlist with the flow's slow and fast delays); sequencer bench
   * - LM-2
     - At ss, -40 C and 1.0 V the CLK50 sample reaches the count flop 0.45 ns before its clock edge, and a transient with a 1 ns step limit let the count slip a phase.
     - drops reads in the benches that run the sequencer's gates
     - Every deck that holds the sequencer's gates keeps a 50 ps step limit. The flow's slack rows cover only the stock 1.08 V, 125 C slow Liberty.
     - access bench and model bench at ss, -40 C

Review of the landed design and of its third revision
------------------------------------------------------

The landed design was reviewed as a whole, running what no bench of ours ran (LR-1 to LR-7), and the revision that answers it was read again (RR-1 to RR-5). RR-4 belongs to the 12T revision and is listed here with what will cover it.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - LR-1
     - The benches ran the Yosys netlist of the sequencer. The routed one, with a 22-buffer clock tree for seven flip-flops, read in 5.07 ns at ss, -40 C and drew 223 uW.
     - blocks read_access and active_power on the design as built
     - make builds the flow's routed netlist and converts it with each net's wire capacitance from its SPEF. The flow builds no clock tree (the hand-placed gates are the tree), and the count stops from phase 4 until the next CLK50 edge. The access, power, standby and model benches run it.
     - access bench (read_access, read_access_margin at most 4.5 ns at ss, -40 C); power bench (sequencer_power, pending with four attempts); flow bench (output_budget_slow, pending with three attempts, and output_budget_fast)
   * - LR-2
     - With CLK50 lagging CLK400, a CE-low cycle after a write pulsed WEN and raised the wordline, because the hold term of opening held from the CLK400 edge until CLK50 cleared active.
     - corrupts data once the pulse is long enough
     - CE (with the last alignment sample) and WE are held by latches that are open while CLK50 is low and closed by its rise, so phase 0 opens on CLK50 alone from values settled before the edge, and neither a CE-low cycle nor a CE that rises after the edge while CLK50 is still high moves an output. The accepted lag is stated (0 to 0.7 ns), and alignment is sampled just after each CLK50 edge, so it decides the next access and never moves an open phase 0.
     - deselect bench (deselected_cycle, deselected_data at tt, ss and ff, lags 0 and 0.7 ns); flow bench (at 0 and 0.8 ns) (window_deselect_edges with the flow's delays); tests/sequencer_tb.sv and tests/chiptest.sv (CE rising after its hold with CLK50 still high; sequencer_bench); planted fault deselect_hold
   * - LR-3
     - The model accepted reset without an edge, unknown CE or WE, accesses outside the window and an infinite charge silently, and printed times without a unit.
     - a chip simulation passes where silicon would not
     - Each case gives an error or warning with the port, the time and its unit, and leaves X where the data is unknown. The timing file names its corner.
     - tests/chiptest.sv in make seqbench (sequencer_bench)
   * - LR-4
     - Every read swung a bitline fully (1000 to 1320 mV), because the wordline lasted all of phase 0.
     - blocks active_power
     - A replica column of 16 wired cells on a dummy bitline, opened by a replica row in every read, ends the read wordline once the dummy bitline falls past a skewed inverter's threshold. In a read the row rises through a 2.5 um P2 alone, so the cut comes while the row is still low; in a write a second PMOS joins it. SAE stays at the phase 1 edge.
     - access bench (sae_split_low at least 150 mV and sae_split_high at most 400 mV at every corner, both temperatures and both lags); replicamc bench (replica_split_mismatch); power bench (read precharge by block)
   * - LR-5
     - The datasheet gave no drain spacing of the node pairs.
     - reported, not required
     - layout/bitcol.py measures the edge-to-edge spacing of the storage-node drains of every pair of the cell and of the neighbouring cells from the drawn array and writes it to build/gds/spacing.txt. The unprotected pairs stay 1.82 um apart after the access devices were folded.
     - the spacing report; the datasheet, beside the critical charges
   * - LR-6
     - Only the column was drawn.
     - a specification item missing
     - layout/bitcol.py draws the 16 x 16 array of columns with the replica column beside column 15, signed off as its own analog block. The column stays the extracted unit of the macro benches.
     - signoff/bitarray.toml (DRC, LVS, array_split)
   * - LR-7
     - Each Icarus build printed 68 lines from the kit's models, burying the sign-off verdicts.
     - costs review time
     - Icarus output goes to a log, and only errors are printed. The column picture is drawn in four bands of four rows.
     - CI log
   * - RR-1
     - A replica acting through the decoder is one decoder delay late, and replica cells set only by initial conditions hold a random state.
     - blocks active_power
     - STOP cuts the wordline drivers' supply and grounds it, so the selected row falls through its own P2 and N3 in one stage. The replica row is a copy of a row's predecoder, row gate and driver with a row's 32 access gates as load. The replica cells have I1, I3 and their rail wired to VDD. The loop's delay was taken into the sizing, with an upper bound on the split at every corner.
     - access bench (sae_split_low, sae_split_high); replicamc bench
   * - RR-2
     - The revision's power aims left out 2 pC of measured charge.
     - blocks active_power
     - The power bench prints every block's charge for a write-read pair beside its aim and its floor (the capacitance it must switch times the swing the access needs). The sizing search found no cell with less write charge that keeps every row, so active_power stays out of reach, recorded as its fourth attempt.
     - power bench (pair, aim and floor by block); cellsearch/table.csv; active_power pending
   * - RR-3
     - Phase 0 opens on CLK50 while SAE follows CLK400, so a late CLK50 takes its lag from the bitline's development time.
     - fails read_access or bitline_split at offsets the sequencer accepts
     - The window is one-sided, CLK50 lagging by 0 to 0.7 ns, and read access, the split and the write are judged at both ends. A lead or a lag over about 0.85 to 1 ns at ss (1.1 ns at ff) clears the alignment sample, so the next edge starts nothing.
     - access bench (read_access, bitline_split, write_time at lags 0 and 0.7 ns); tests/sequencer_tb.sv; deselect bench
   * - RR-4
     - The 12T variant beside this periphery doubles its replica's discharge paths.
     - an own row that cannot be met
     - Carried by the 12T revision.
     - not yet covered
   * - RR-5
     - The benches put m= on our own subcircuits.
     - breaks a rule of the specification
     - Equal copies are repeated instances. The access and deselect benches hold one whole column and the other columns' control inputs as repeated load instances, and the power bench alone holds all 16 columns.
     - tests/test_make_decks.py (no deck puts m= on a subcircuit of ours); CI prints its CPU minutes
   * - DC-1
     - Results tables gave a pre-replica split, 1000 mV worst, not the few hundred at SAE.
     - misstates the read margin
     - Tables and plots redrawn from one later run; column_split and write_time sources stated.
     - README and datasheet Results

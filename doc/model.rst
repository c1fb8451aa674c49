Macro model
===========

rtl/baolatch_model.sv is a timed SystemVerilog model of the macro for chip simulations.
It keeps the 16 words in a register array and runs rtl/sequencer.sv (instance ``control``) for its phases, so PRE_B, WLEN, SAE and WEN change exactly as in the RTL.
Every delay of the read and write paths is measured on transistors at the simulated corner by the model bench and handed to the model in a timing file.
An upset port flips, keeps or spoils a stored bit by the critical charges that make qcrit records.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK400, CLK50, RST_N, CE, WE, A[3:0], D[15:0]
     - input
     - as on the macro
   * - Q[15:0]
     - output
     - read data, held until the next read
   * - UPSET
     - input
     - a rising edge from 0 injects one strike
   * - UPSET_WORD[3:0], UPSET_BIT[3:0]
     - input
     - the struck cell
   * - UPSET_NODES[3:0]
     - input
     - struck nodes, bit 0 is I1 and bit 3 is I4, one or two bits set
   * - UPSET_FC
     - input (real)
     - charge on each struck node in fC

Plusargs
--------

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Use
   * - ``+corner=NAME``
     - tt
     - corner whose critical charges are used (tt, ss, ff, sf or fs)
   * - ``+timing=FILE``
     - none
     - timing parameters, one ``name value`` a line; without it every delay is zero and the model says so once
   * - ``+qcrit=FILE``
     - qcrit/qcrit.csv
     - critical-charge table, read at the first upset

Read and write timing
---------------------

A read takes the address when WLEN rises and starts sensing when the RTL raises SAE at the phase 1 edge.
Q changes after the SAE delay, the sense delay at the modelled bitline split and the output delay.
The split is looked up in a table of split against time after the wordline rise, at the time from the modelled wordline rise (CLK50 edge plus the WLEN and wordline delays) to the modelled SAE edge.
The sense delay is interpolated in a table of delay against split, and both tables are clamped at their ends.
A read of an unknown bit gives X at the later of the two delays.

A write starts when the RTL raises WEN, takes D at the modelled wordline rise and stores each bit after the write time of its new value.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured in
     - From, to
   * - wlen_ns
     - control block
     - CLK50 at 50% to WLEN at the decoder (WLEN_ROW)
   * - sae_ns
     - control block
     - phase 1 CLK400 edge to SAE at the columns (SAE_COL)
   * - wl_ns
     - column block
     - WLEN_ROW to WL15, mean of the two reads
   * - split_ns_k, split1_mv_k, split0_mv_k
     - column block
     - BLB minus BL (reading 1) and BL minus BLB (reading 0) at 10 times after WL15 rises
   * - write1_ns, write0_ns
     - column block
     - WL15 to the last of the four storage nodes past 10% or 90% of VDD
   * - sense_mv_k, sense1_ns_k, sense0_ns_k
     - sense block
     - SAE_COL to the StrongARM decision (SET_B or RESET_B at 50%) at 60, 120, 250 and 500 mV and at a full split
   * - out1_ns, out0_ns
     - sense block
     - decision to Q at 50%, full split

The model reports an error when a read's modelled split is below the lowest sensed split (60 mV).

Upsets
------

A strike looks up the case of its node or pair and the bit's stored value at the model's corner.
Where the charge exceeds the critical charge and the table says flip, the bit flips.
Where it says x (a strike that leaves every device of the cell off), the bit becomes X.
A case with no upset up to the search's top charge (none), or a charge at or below the critical charge, leaves the bit.
A strike on a bit that is already X leaves it X.
A case whose search failed has no usable charge, and a strike on it is an error.

Input checks
------------

Every check below reports ``$error`` with the port and the simulation time.
The access checks run only while RST_N is high, because the sequencer starts no access in reset.

- CE unknown at a CLK50 rising edge, or changed within 1.0 ns before it.
- In an access (CE not low), WE or A unknown at the edge or changed within 1.0 ns before it, and D changed within 1.0 ns before a write.
- CE changed, or in an access WE or A changed, from the edge to the end of phase 3 (10 ns after it). D changed there in a write.
- No CLK400 rising edge within 0.1 ns of a CLK50 rising edge.
- UPSET rising from X or Z, UPSET_WORD, UPSET_BIT or UPSET_NODES unknown, UPSET_NODES with no bit or more than two, UPSET_FC negative or not a number.
- A timing file that can't be read, has a line that is not a name and a number, names an unknown parameter, gives one twice or leaves one out, or whose tables don't rise.
- A critical-charge table that can't be read, lacks the header, has a bad row, repeats a case, has no row for the corner, or lacks the struck case. An unknown ``+corner``.

Model bench
-----------

benches/model/model.py is the command bench ``model``.
It writes its decks into the run folder, simulates them through the corner's header and netlist (the column extracted), writes the timing file there and runs the model in Icarus with benches/model/read_tb.sv.
The blocks and the reference are cut from the top level: their drivers, wire loads, decoder, row supply and column lines are taken from cells/baolatch.spice by instance name, so a change there reaches the bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Accesses
   * - control block
     - sequencer gates, control drivers and wire loads, decoder, row 15 load, every column's PRE_B, SAE and WEN inputs and every row supply's WEN input as gate loads
     - write 0, timed read 0
   * - column block
     - control drivers fed by kit buffers at the phase edges, decoder, row 15 load, extracted column, one precharge, write driver and sense amplifier, the other columns' inputs as loads
     - write 1, read 1, write 0, read 0 with SAE held low
   * - sense block
     - the SAE driver and wire, 10 sense amplifiers on bitlines held at fixed splits of both signs, each latch starting at the other value, the rest of the 16 as gate loads
     - one SAE edge
   * - reference
     - the control block and the column block joined, as the plan's reduced access circuit
     - write 0, read 0, write 1, read 1; both reads are timed from CLK50 to Q at 50%

The gate loads sum the widths of each cell's devices on that input, by model and length, from the simulated netlist.
Their channel ends sit on the rail of the real devices' sources.
The other 15 cells of row 15 are the top level's row load.
Rows 0 to 14 never rise, so one row supply feeds their rails.
The bench prints error_pct, model_read_ns and transistor_read_ns (each the slower of the reads of 0 and 1) and every parameter it used, and exits non-zero when a simulation, a measure or a check fails.
The reference starts from row 15 storing 1 and Q = 1, set by ``.ic`` and checked, so both timed reads move Q.
Its first access comes after reset and one idle cycle, as in the access bench.
Two more accesses before them (a write and a read of 1), as the bench had before commit 536a985, moved both reads at ss, -40 C by under 1 ps: 3.9167 and 3.9555 ns with them in the clean-clone run of commit 51310d5, where the bench took 170 CPU-seconds, and 3.9171 and 3.9549 ns without them in a ``signoff sim`` of the bench at ss, which took 104.

Tests
-----

``make model-test`` runs benches/model/test_model.py.
It checks the bench's log reading, error figure and netlist cutting on small known cases, the model's read time against a hand-worked timing file, the upset outcomes with the hand-written tables in tests/cases/ (whose charges are made up), and most input checks above through benches/model/check_tb.sv.
An unknown WE, a D change before a write, a repeated case or timing name, a missing header and tables that don't rise are not tested yet.

Results
-------

The figures at every corner are in the datasheet's results, from the clean-clone sign-off run named there.
The column is extracted (capacitance only) and every other block is its schematic.
The bench takes about 1.7 CPU minutes a corner, Icarus included, and the reference takes most of it.

The CLK50 sample (edge_sample) is taken at the CLK400 falling edge and must reach the count flop through two gates within half a CLK400 period, and at ss, -40 C and 1.0 V it arrives about 0.45 ns before the rising edge.
With a 1 ns step limit the count slipped a phase in some accesses and a read raised no SAE, in these decks and in the access bench alike.
The decks that hold the sequencer's gates therefore keep a 50 ps step limit, with which every corner reads as it should.

The planted fault tests/faults/slow_sense_path.patch makes the SAE driver a sg13g2_buf_1 and draws the sense amplifier's tail and output pull-up 1.3 um long.
In a copy at ss it moved model_read_ns from 3.96 to 5.90 ns (transistors 5.85 ns), so model_read_access fails there.

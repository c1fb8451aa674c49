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
     - the timing file's corner, else tt
     - corner whose critical charges are used (tt, ss, ff, sf or fs), which must be the timing file's
   * - ``+timing=FILE``
     - none
     - timing file (below), without which every delay is zero and the model says so once
   * - ``+qcrit=FILE``
     - qcrit/qcrit.csv
     - critical-charge table, read at the first upset

Timing file
-----------

The timing file holds one ``corner NAME`` line and one ``name value`` line for each parameter of the table below, every name exactly once, in any order.
The model bench writes it at the corner it simulates (tests/cases/chiptest_timing_tt.txt is a hand-written example).
A file with no corner line, a corner that is not one of the five, or a corner other than ``+corner`` is an error, as is a short, repeated or garbled line.
After any error in the file the model runs with every delay zero, so a timing file is never used at another corner.

Read and write timing
---------------------

A read takes the address when WLEN rises and starts sensing when the RTL raises SAE at the phase 1 edge.
Q changes after the SAE delay, the sense delay at the modelled bitline split and the output delay.
The split is looked up in a table of split against time after the wordline rise, at the time from the modelled wordline rise (CLK50 edge plus the WLEN and wordline delays) to the modelled SAE edge.
The column block run holds the replica, so the table flattens once the replica has ended the row (at about 300 mV at tt), and the lookup needs no model of the cut.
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

The model reports an error when a read's modelled split is below the lowest sensed split (60 mV), and that read gives X.

Upsets
------

A strike looks up the case of its node or pair and the bit's stored value at the model's corner.
Where the charge exceeds the critical charge and the table says flip, the bit flips.
Where it says x (a strike that leaves every device of the cell off), the bit becomes X.
A case with no upset up to the search's top charge (none), or a charge at or below the critical charge, leaves the bit.
A strike on a bit that is already X leaves it X.
A case whose search failed has no usable charge, and a strike on it is an error.

Clocking
--------

The sequencer samples CLK400 just after each CLK50 rising edge (its sample_delay cell), and the sample decides whether the next edge starts an access.
The datasheet accepts CLK50 lagging a CLK400 rising edge by 0 to 0.7 ns, as a divide-by-8 flip-flop and its buffer give.
A lead, or a lag over 0.7 ns, is outside the window.
In zero-delay simulation the RTL still accepts a lag up to half a CLK400 period (1.25 ns) and refuses any lead, but the silicon's sample delay moves both limits, so outside the window the model can't know whether the next access starts.

The model measures the lag in real time from the last CLK400 rising edge at or before the CLK50 edge, 1 ps after the edge, once every process of that time step has run.
It counts the CLK400 rising edges after one CLK50 rising edge up to and including the next one (8 in a normal cycle), and those up to the CLK50 fall (4).

Testbenches must make CLK50 with a flip-flop on CLK400 (a nonblocking assignment) or give it a delay.
When CLK50 and CLK400 rise in the same time step from two processes, the sequencer's sample races, because the kit's cell models have no delay.
The model reports an error when the sequencer starts an access that the clocks say it should not, or drops one that they say it should.

Input checks
------------

The model runs the sequencer's RTL, so the phases at every CLK50 offset are the RTL's own.
Each CLK50 edge while RST_N is high opens a record of what its access could do, and the checks below mark it in one of two ways.
An access is marked *either* when it may or may not run, or may run as a read or as a write.
Each word that it may write then keeps a bit only where the old word and D agree, and Q keeps a bit only where the old Q and the word read agree.
An access is *spoiled* when it runs but no measurement covers it.
A spoiled write is treated as under either, and a spoiled read gives X on every bit of Q.

A record closes 10 ns after its edge (the end of phase 3), or when CLK50 falls if that is later, and the merge into the words is made then.
Q takes its X at the read's modelled output time.

An error marks a simulation that the silicon might not pass, and the model leaves X where it can't know the data.
A warning marks a case in which the macro does something defined and the model does exactly that, but the chip probably meant something else.
Every message starts with ``baolatch_model:``, names the port and gives each time as, for example, "at 123.456 ns".
Icarus adds a line of its own with the time in the simulator's precision.
The model counts its messages in ``error_count`` and ``warning_count`` and keeps the last text in ``last_message``, so a testbench can read them hierarchically.

.. list-table::
   :header-rows: 1

   * - Condition
     - Report
     - The model then
   * - RST_N low from time 0 with no falling edge, so the sequencer's flops were never reset
     - warning
     - resets the sequencer 1 ps later, as the macro's level-sensitive reset would
   * - RST_N rises while the sequencer's count, run or sample flop is unknown (never reset), or RST_N is X or Z
     - error
     - runs the RTL as it is, and an access that sees an unknown output is under either
   * - RST_N falls during an access that has started
     - warning
     - spoils that access
   * - CE high at the first CLK50 edge after RST_N rises
     - warning
     - nothing, as the sequencer starts no access there
   * - CE unknown at a CLK50 edge, or changed within 1.0 ns before it
     - error
     - either
   * - CE not low, and WE or A unknown at the edge
     - error
     - either, over every word that A can select
   * - CE not low, and WE, A or D (in a write) changed within 1.0 ns before the edge
     - error
     - spoiled, with both values of the input
   * - CE, WE, A or D (in a write) changed from the edge to the end of phase 3
     - error
     - spoiled, with both values of the input
   * - CE changed after the end of phase 3 while CLK50 is still high
     - none
     - nothing, as the sequencer holds CE from before the edge in a latch
   * - CLK50 edge of an access outside the window
     - error
     - spoiled
   * - an access after a CLK50 edge outside the window
     - error
     - either
   * - the sequencer's start disagrees with the clocks (a race, above)
     - error
     - either, for this access and the next
   * - more than 8 CLK400 periods since the last CLK50 edge (late or stopped CLK50)
     - warning
     - runs the access as the sequencer does
   * - fewer than 8 CLK400 periods since the last CLK50 edge (early CLK50, short precharge)
     - error
     - spoiled
   * - CLK50 falls before the first CLK400 rising edge after its edge (phase 0 cut)
     - error
     - spoiled
   * - CLK50 high for other than 4 CLK400 periods, otherwise
     - warning
     - runs the access as the sequencer does
   * - a read's modelled split below 60 mV
     - error
     - spoiled
   * - UPSET_FC not a number, infinite or negative
     - error
     - makes the struck bit X
   * - UPSET rising from X or Z, UPSET_WORD, UPSET_BIT or UPSET_NODES unknown, UPSET_NODES with no bit or more than two
     - error
     - injects nothing
   * - critical-charge table unreadable, without its header, with a bad or repeated row, no row for the corner, or no row for the struck case
     - error
     - injects nothing
   * - timing file errors (above), or ``+corner`` not one of the five corners
     - error
     - runs with every delay zero

The cycle and window checks apply only to edges with CE not low, whose access can run, because an idle cycle's clock does no harm until an access follows it.
An edge outside the window in an idle cycle is reported at the next access.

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
It checks the bench's log reading, error figure and netlist cutting on small known cases, the model's read time against a hand-worked timing file, the timing file's corner line, the upset outcomes with the hand-written tables in tests/cases/ (whose charges are made up), and the message of most input checks through benches/model/check_tb.sv.
A repeated case or timing name, a missing header and tables that don't rise are not tested yet.

``make seqbench`` (the sign-off row sequencer_bench) runs two benches:

- tests/seqbench.sv checks the sequencer's outputs at every phase and Q after every read, with CLK50 from a divide-by-8 flip-flop, including a late, an early and a stopped CLK50, a reset during a write and upsets during a read.
- tests/chiptest.sv uses the model as a chip would. CLK400 runs free and CLK50 comes from a divide-by-8 flip-flop and a buffer whose delay the test sets. It holds RST_N low from time 0 and later resets with an edge, writes and reads a checkerboard and its inverse in every word, runs back-to-back writes and reads, checks that no output rises in CE-low cycles, and provokes the reset, unknown-input, window, cycle and charge checks of the table. After each case it compares all 16 words and Q, X included, with its own record. It runs once with tests/cases/chiptest_timing_tt.txt, and once for each bad timing file (a file of tt with ``+corner=ss``, and a file with no corner line).

Each run prints the errors and warnings it provoked, and checks the model's counters against them after every case.
The make rule counts the ``ERROR:`` and ``WARNING:`` lines in each log and prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - seqbench_checks, chip_checks
     - checks that passed or failed in the two benches
   * - model_errors, model_warnings
     - messages in the logs
   * - expected_model_errors, expected_model_warnings
     - messages that the benches provoked
   * - bench_failures
     - failed checks
   * - unexpected_model_messages
     - messages more or fewer than expected, summed over the runs
   * - failures
     - bench_failures plus unexpected_model_messages, the sign-off figure

The setup and hold checks are tested through check_tb.sv.
The race between CLK50 and CLK400 in the same time step was checked by hand with a bench that delays CLK400 by a nonblocking assignment.
A CE change while CLK50 stays high, a CLK50 fall that cuts phase 0, RST_N unknown or rising without a reset, and a split below 60 mV are not tested yet.

Results
-------

The figures at every corner are in the datasheet's results, from the clean-clone sign-off run named there.
The column is extracted (capacitance only) and every other block is its schematic.
The bench takes about 1.7 CPU minutes a corner, Icarus included, and the reference takes most of it.

The decks that hold the sequencer's gates keep a 50 ps step limit.
With the earlier sequencer, whose CLK50 sample reached the count flop about 0.45 ns before its clock edge at ss, -40 C and 1.0 V, a 1 ns limit let the count slip a phase and a read raised no SAE.

The planted fault tests/faults/slow_sense_path.patch makes the SAE driver a sg13g2_buf_1 and draws the sense amplifier's tail and output pull-up 1.3 um long.
In a copy at ss it moved model_read_ns from 3.96 to 5.90 ns (transistors 5.85 ns), so model_read_access fails there.

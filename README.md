# baolatch

baolatch is a 16-word by 16-bit soft-error-hardened SRAM macro for IHP SG13G2 (sg13_lv MOS), built as the scratch and configuration store of a safety controller.
Its RHBD10T cell keeps its data through any single-node upset and through double-node upsets on its protected pairs (<I1,I4> and <I2,I3> storing 1, <I1,I2> and <I3,I4> storing 0).
It runs from one supply of 1.0 to 1.32 V, from -40 to 125 C, with one read or write in each 50 MHz access cycle.
A sequencer on a 400 MHz phase clock times each access in eight phases of 2.5 ns.

```
 CLK400 CLK50 RST_N CE WE           A[3:0]                  D[15:0]
   |     |     |    |  |              |                        |
 +-v-----v-----v----v--v-+  WLEN  +---v-----+  WL[15:0]  +----------------------+
 | sequencer             |------->| decoder |----------->| RHBD10T array 16x16  |
 | (sg13g2_stdcell)      |        | + WL    |            | 16 x bitcol          |
 +--+--------+-------+---+        | drivers |            +----------+-----------+
    | PRE_B  | SAE   | WEN        +---------+              BL/BLB[15:0]
    v        v       v                                              |
 +------------------------------------------------------------------v-----------+
 | 16 x column: precharge + equalize, write driver, StrongARM sense amp + latch |
 +-------------------------------------------+----------------------------------+
                                             v Q[15:0]
```

## Design

The cell keeps I1 = I3 = 1 and I2 = I4 = 0 for a stored 1. N5 (BLB to I1) and N6 (BL to I4) are its only access devices, so both writes finish through the cell's own feedback.
The holders that the access devices fight, P1 and P4, take their supply from a row rail VDDC. One rowsupply block a row turns its PMOS header off when that row's wordline rises in a write, for a window set by three inverters, about as long as N5 or N6 takes to pull its node down, and on again long before the wordline falls.
Reads and unselected rows keep the header on. P2 and P3 stay on VDD, because they finish every flip.

A replica column ends each read's wordline. Its 16 cells have I1, I3 and their rail wired to VDD, so they always read as a stored 1, and a replica row (a copy of a row's predecoder, row gate and driver into a row's 32 access gates) opens all of them in every read.
Once the dummy bitline falls past a skewed inverter's threshold, STOP cuts the wordline drivers' supply and grounds it, so the selected row falls in the same stage through its own drivers.
A read row rises through one 2.5 um PMOS, so the cut comes while it is still low, and a write row through two, so a write keeps its full wordline and its assist window. SAE stays at the phase 1 edge.
The cell (54.5 um2, its access devices folded around their bitline contacts), the 16-cell column, the replica column and the 16 x 16 array with the replica beside column 15 are drawn by layout/bitcol.py, and every bench that holds the column, the replica column or a lone cell simulates their extracted netlists (capacitance only).
The sequencer has its own supply pin VDDD, tied to VDD outside the macro, so that a bench can read its current.

The sequencer opens phase 0 on the CLK50 edge and times the rest of the access with a two-bit Gray count on CLK400, which runs for four CLK400 edges and then stops until the next access.
Its clock is CLK400 through an AND gate whose enable changes only at a CLK400 fall, and every output edge after phase 0 leaves a count flop through two gates.
A flop samples CLK400 0.17 ns (tt) to 0.35 ns (ss, -40 C) after each CLK50 edge, behind a kit delay cell, so it decides the next access.
CE (with that sample) and WE are held by latches that are open while CLK50 is low and closed by its rise.
An access therefore runs only after an edge that lagged CLK400 by 0 to about 1 ns, with CE high before the edge, and a cycle with CE low moves no output, even if CE rises while CLK50 is still high.

## Clocking

CLK50 must lag the CLK400 rising edge by 0 to 0.7 ns, as a divide-by-8 flip-flop of the same library and its buffer do at every corner, and stay high for four CLK400 periods.
Setup and hold of CE, WE, A and D are taken from CLK50, the later clock: stable from 1.0 ns before its edge to 10 ns after it.
The sequencer takes CE and WE at the edge, so a change after the hold moves nothing, even while CLK50 is still high.
Runs of the routed sequencer alone on transistors (with output loads, CLK50 lagged in steps, outside the benches) accepted a lag of up to 0.8 ns at ss, -40 C and refused 1.0 ns, and accepted up to 1.1 ns at ff and refused 1.2 ns, on the netlist of the results below and on that of commit e322d81, which has the same sample.
On the netlist of commit e322d81 they also refused a lead of 0.2 ns at ss; a lead of 0.1 ns at ff sat on the sample's edge and was refused for two edges and then accepted.
A later netlist (with the consensus term of the count's enable) refused one edge at ss, -40 C in the deselect bench at 0.85 ns between the pins, so the window is stated to 0.7 ns, where the benches judge it.
A refused edge starts nothing itself but makes the next edge start nothing, and a lag that jumps out of the window from one edge to the next can run one access with a short phase 0.
After RST_N rises, the first CLK50 edge is an idle cycle. When CLK50 stops, its first edge after the stop runs an access if the edge before the stop was in the window.
In zero-delay simulation the kit cells have no delay, so CLK50 must come from a flip-flop on CLK400 or lag it by some picoseconds.

| Port | Direction | Description |
|---|---|---|
| CLK50 | input | access clock, an access starts at its rising edge |
| CLK400 | input | phase clock, eight cycles a CLK50 cycle; CLK50 lags its rising edge by 0 to 0.7 ns |
| RST_N | input | sequencer reset, active low; one idle CLK50 cycle is needed after it |
| CE, WE | input | access enable, and 1 to write or 0 to read |
| A[3:0], D[15:0] | input | word address and write data, stable from 1.0 ns before the CLK50 edge to 10 ns after it (CE and WE too) |
| Q[15:0] | output | read data, held until the next read |
| VDD, VDDD, VSS | supply | 1.0 to 1.32 V; VDDD feeds the sequencer and is tied to VDD |

## Results

Every figure below comes from one `bash .ci/run` in a clean clone of commit b25cefe (`signoff run` of signoff/baolatch.toml, signoff/bitarray.toml and signoff/bitcol.toml), which exited 0 in 42 min on this machine with 271.1 CPU-minutes, with SIGNOFF OPEN for the macro (active_power, sequencer_power, dnu_18fc, row_write, output_budget_slow and function_corners are in signoff/pending), every planted fault caught, and SIGNOFF PASS for the array and the column.
Transistor figures come from the schematic of every block but the bit cell, the 16-cell column and the replica column, which are simulated from their extracted layout (capacitance only) wherever a bench holds them; signoff's table calls all of them schematic.
Rows marked "cold and hot" run at -40 and 125 C at each corner, and mismatch rows use 30 fixed-seed samples.
The bitline split at sense enable is that of the access bench's reads, whose wordline the replica column ends; column_split and array_split hold a full wordline for 1.5 ns, so they show what the cell's read current does in that time, not the read margin.

| Row | Limit | Worst figure | Where | Range | Source |
|---|---|---|---|---|---|
| function_tt | 0 bits | 0 bits | tt |  | transistors, whole macro, march with the sequencer RTL |
| function_corners | 0 bits | no value at sf, not met | 0 bits at tt, ss, ff and fs |  | transistors, whole macro, march with the sequencer RTL |
| read_access | at most 5 ns | 4.132 ns | ss, -40 C | 3.016 to 4.132 ns | transistors, reduced top level with the routed sequencer, CLK50 lag 0 and 0.7 ns |
| bitline_split | at least 120 mV | 206 mV | ss, -40 C | 206 to 371 mV | transistors, reduced top level, replica-timed wordline, split at the SAE rise, CLK50 lag 0 and 0.7 ns |
| write_time | at most 2 ns | 0.7333 ns | fs, -40 C | 0.2451 to 0.7333 ns | transistors, reduced top level, CLK50 lag 0 and 0.7 ns; one flipping cell of row 15 |
| snu_recovery | at most 2 ns | 0.1361 ns | ss, 125 C | 0.03712 to 0.1361 ns | transistors, cell on its row rail |
| dnu_recovery | 0 cases lost at 15 fC | 0 cases | every run |  | transistors, cell on its row rail |
| read_snm | at least 100 mV | 280 mV | ss, 125 C, sample 24 | 280 to 308 mV | transistors, lone cell |
| active_power | at most 200 uW | 357.9 uW | tt, not met |  | transistors, whole macro with the routed sequencer |
| standby_leakage | at most 2 nA a bit (stretch) | 345.1 nA | ff, not met |  | transistors, whole macro |
| model_agreement | at most 10 % | 0.8192 % | sf | 0.2237 to 0.8192 % | model against its own transistor reference |
| sequencer_bench | 0 checks failed | 0 checks |  |  | sequencer RTL in the model, with the chip-level test |
| reset_test | 0 unknown outputs | 0 outputs |  |  | sequencer RTL and synthesised gates |
| flow_violations | 0 | 0 violations |  |  | routed sequencer |
| slack_slow | at least 0 ns | 0.0973 ns |  |  | routed sequencer, slow Liberty, 5% derate |
| slack_fast | at least 0 ns | 0.0494 ns |  |  | routed sequencer, fast Liberty, 5% derate |
| read_access_margin (own) | at most 4.5 ns | 4.132 ns | ss, -40 C |  | transistors, routed sequencer, ss, -40 C, CLK50 on the CLK400 edge |
| sae_split_low (own) | at least 150 mV | 206 mV | ss, -40 C | 206 to 371 mV | transistors, reduced top level, replica-timed wordline, split at the SAE rise, CLK50 lag 0 and 0.7 ns |
| sae_split_high (own) | at most 400 mV | 381 mV | ff, 125 C | 217 to 381 mV | the same reads, largest split |
| replica_split_mismatch (own) | at least 120 mV | 125 mV | ss, -40 C, sample 22 | 125 to 235 mV | transistors, two drawn columns with the replica, reads of 1 and 0 on row 15, split at the SAE rise, ss, mismatch |
| sequencer_power (own) | at most 45 uW | 69.99 uW | tt, not met |  | transistors, routed sequencer, tt |
| deselected_cycle (own) | 0 pulses | 0 pulses | every run |  | transistors, reduced top level, tt, ss and ff, CLK50 lag 0 and 0.7 ns |
| deselected_data (own) | 0 words | 0 words | every run |  | transistors, reduced top level, tt, ss and ff |
| decoder_selection (own) | 0 wordlines | 0 wordlines | every run |  | transistors, decoder on its row loads |
| sense_margin (own) | 0 wrong reads at 120 mV | 0 reads | every run |  | transistors, sense amplifier, ss, mismatch |
| dnu_recovery_ns (own) | at most 2 ns | 0.1104 ns | ss, -40 C | 0 to 0.1104 ns | transistors, cell on its row rail |
| dnu_18fc (own) | 0 cases lost at 18 fC | 1 case | ss, -40 C, not met | 0 to 1 cases | transistors, cell on its row rail |
| upset_mismatch (own) | 0 cases over 2 ns | 0 cases | every run |  | transistors, cell on its row rail, ss, mismatch |
| row_write (own) | 0 writes over 2 ns | 16 writes | fs, -40 C, sample 17, not met | 0 to 16 writes; over in samples 8, 17 and 26 at fs, -40 C | transistors, 16 cells on one rail, mismatch |
| qcrit_agreement (own) | 0 strikes | 0 strikes | every run |  | transistors, cell on its row rail |
| model_read_access (own) | at most 5 ns | 4.163 ns | ss | 3.087 to 4.163 ns | model |
| late_clk50_runts (own) | 0 runts | 0 runts |  |  | routed sequencer, gate level, CLK50 lag 0 and 0.8 ns |
| late_clk50_levels (own) | 0 errors | 0 errors |  |  | routed sequencer, gate level |
| window_deselect_edges (own) | 0 edges | 0 edges |  |  | routed sequencer, gate level, CLK50 lag 0 and 0.8 ns |
| output_budget_slow (own) | at least 0 ns | -0.2117 ns | not met |  | routed sequencer, slow Liberty |
| output_budget_fast (own) | at least 0 ns | 0.3193 ns |  |  | routed sequencer, fast Liberty |
| column_split (column) | at least 120 mV | 997 mV | fs, 125 C | 997 to 1325 mV | transistors, extracted column alone; full wordline for 1.5 ns, no replica cut; not the split at SAE |
| array_split (array) | at least 120 mV | 1009 mV | fs |  | transistors, extracted array alone, fs only; full wordline for 1.5 ns, no replica cut; not the split at SAE |

The model bench's transistor reference, the plan's reduced access circuit with one column and the routed sequencer, read 3.08 (ff), 3.69 (fs), 3.77 (sf), 4.13 (ss) and 3.29 ns (tt) in the same run; the access bench read 4.13 ns at ss, -40 C.
The march stopped at sf, 0.342 us into the run, with "timestep too small" at node a0, an address input, so function_corners has no value there; the runs at tt, ss, ff and fs each read 0 wrong bits in their run logs.
Every copy of our own subcircuits is a repeated instance; no deck puts m on one (tests/test_make_decks.py checks every deck that benches/make_decks.py and the model bench write).
The march and the power bench run the whole top level cells/baolatch.spice, and the march runs the sequencer RTL through d_cosim, since it judges function and not timing.
The access and deselect benches run a reduced top level written by benches/make_decks.py from cells/baolatch.spice: the routed sequencer, the control drivers, the decoder with all 16 wordlines and row supplies, the replica, column 15 whole, and the other 15 columns as 15 instances of one load subcircuit holding their gates on PRE_B, SAE and WEN.
Every bench that holds the sequencer as transistors (access, deselect, power, standby and the model bench's reference) runs the netlist that the OpenROAD flow routes, with each net's wire capacitance from its SPEF.
The access bench runs a write of 0, a read, a write of 1 and a read with CLK50 on the CLK400 edge, then the same with CLK50 lagging by 0.7 ns, and judges the worse of the two.
The drawn cell, column, replica cell, replica column and array have no DRC error in the kit's KLayout deck and match their schematics in LVS (cell 6.02 x 9.06 um, 54.5 um2; column 6.02 x 144.96 um, 872.7 um2; array with its replica column 102.34 x 144.96 um, 14,835 um2).
Five planted faults are caught: a decoder alias fails decoder_selection, a sense enable decoded a phase late fails sequencer_bench, a slow sense path fails model_read_access, CE taken by a flip-flop at the CLK50 rise in place of its latch (as the old phase 0 hold term took it) fails deselected_cycle, and a gate contact on the wrong node of the column fails LVS.

The datasheet (doc/datasheet.md) adds the power by block, the critical charges and the known limits.

## Use

`make` builds the sequencer RTL, the decks and the layout, and runs the function bench (the march) at the typical corner.
`make layout` draws the bit cell, the 16-cell column, the replica cell and column and the 16 x 16 array (build/gds/rhbd10t.gds, bitcol.gds, replica_cell.gds, replica_column.gds and bitarray.gds) with layout/bitcol.py, and writes the drain spacing to build/gds/spacing.txt.
`make cellsearch` runs the cell's sizing search outside CI (about 140 CPU-minutes on 4 cores) and rewrites cellsearch/table.csv; it exits 1 when no candidate keeps every row.
`make qcrit` searches the critical charge of every node and pair at every corner and rewrites qcrit/qcrit.csv, outside CI (about 10 min on 5 cores); it must be run again whenever the cell changes, and the qcrit bench in CI fails when the table no longer fits the cell.
`make flow` checks the sequencer's OpenROAD run, which make builds into build/flow before any transistor bench, and `make seqbench` (with the chip-level test of the model) and `make resettest` run its logic benches.
`make test` builds everything from source, runs our own tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.
CI runs `bash .ci/run`, which installs pytest, calls `make test` and prints its CPU minutes at the end; Icarus builds write their output to a log beside the program and print only errors.

The project needs these tools from the machine: ngspice with its d_cosim library for Icarus (ivlng), Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, KLayout, Python 3 with pytest, the klayout Python module ($PYTHON_EXE), the IHP SG13G2 PDK under $PDK_ROOT and `signoff`.
`signoff` is the sign-off command of this project. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that what failed is listed in signoff/pending.

## Model

rtl/baolatch_model.sv is a timed model of the macro for chip simulations, with the macro's ports and an upset port (UPSET, UPSET_WORD, UPSET_BIT, UPSET_NODES and the real UPSET_FC in fC).
It runs rtl/sequencer.sv for its phases, so both files and the kit's cell models (the sequencer places a few sg13g2_stdcell gates by hand) are compiled with it:

```
iverilog -g2012 -gno-specify -o sim.vvp top.sv rtl/baolatch_model.sv rtl/sequencer.sv \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
vvp sim.vvp +corner=ss +timing=timing.txt +qcrit=qcrit/qcrit.csv
```

The timing file holds the delays that the model bench measures on transistors at one corner. A run of `signoff sim signoff/baolatch.toml model --corner ss` leaves it as build/signoff/baolatch/spec/model/ss/timing.txt (the corner's folder name may carry its temperature).
Without +timing every delay is zero, which serves logic simulation.
qcrit/qcrit.csv is the critical-charge table that `make qcrit` writes; a strike above a case's charge flips the bit, or makes it X where the strike leaves every device off.
doc/model.rst lists the timing parameters, the upset rules and every input check, each of which stops nothing but reports `$error` with the port and the time.

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level baolatch.spice |
| layout/ | layout/bitcol.py, which draws the cell, the column, the replica column and the array with klayout.db and reports the drain spacing (doc/bitcol_cell.png, doc/bitcol_column.png and doc/bitarray.png are drawn from its GDS) |
| cellsearch/ | the cell's sizing search that `make cellsearch` runs outside CI, and the table it writes (doc/cellsearch.rst) |
| rtl/, synth/, scripts/ | the sequencer, the macro model, the sequencer's Yosys script and the netlist converter |
| flow/ | the sequencer's OpenROAD flow and its late-CLK50 gate-level case (doc/flow.rst) |
| qcrit/ | the critical-charge search that `make qcrit` runs, and the table it writes (doc/qcrit.rst) |
| benches/ | ngspice decks; macro, access, power, standby, upset, upsetmc, rowwrite and rsnm are written by benches/make_decks.py; benches/model/ is the model bench (doc/model.rst) and benches/qcrit_check.py the critical-charge check |
| benches/blocks/ | block benches used while sizing, outside CI |
| signoff/ | baolatch.toml (the macro, kind models, with the drawn column extracted), bitcol.toml (the drawn column, kind analog), the locked limits and the pending list |
| tests/ | the sequencer's Icarus bench, its reset test and its bench around the model, the tests of the netlist converter and the deck writer, hand-written test inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (drawn by doc/plots.py), the design review table, the design failures, the crossing runs and the notes on the model, the flow and the critical charge |

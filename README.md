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
The cell (60.6 um2) and the 16-cell column are drawn by layout/bitcol.py, and every bench that holds the column or a lone cell simulates their extracted netlists (capacitance only).
The sequencer has its own supply pin VDDD, tied to VDD outside the macro, so that a bench can read its current.

| Port | Direction | Description |
|---|---|---|
| CLK50 | input | access clock, an access starts at its rising edge |
| CLK400 | input | phase clock, eight cycles a CLK50 cycle, rising edges aligned with CLK50's |
| RST_N | input | sequencer reset, active low; one idle CLK50 cycle is needed after it |
| CE, WE | input | access enable, and 1 to write or 0 to read |
| A[3:0], D[15:0] | input | word address and write data, stable from 1.0 ns before the CLK50 edge to 10 ns after it |
| Q[15:0] | output | read data, held until the next read |
| VDD, VDDD, VSS | supply | 1.0 to 1.32 V; VDDD feeds the sequencer and is tied to VDD |

## Results

Every figure below comes from one `bash .ci/run` in a clean clone of commit eec4d72 (`signoff run signoff/baolatch.toml` and `signoff run signoff/bitcol.toml`), which passed in 32 min 26 s on this machine with SIGNOFF OPEN for the macro and SIGNOFF PASS for the column.
The cell and the column are simulated from their extracted netlists (capacitance only) wherever a bench holds them, and every other block from its schematic.
Rows with `at` reach -40 and 125 C at each corner. The macro, access, power and standby benches run the whole top level.
The macro bench runs the sequencer RTL in Icarus through d_cosim, and the access, power and standby benches run the synthesised sequencer as transistors.

| Row | Limit | Worst figure | Where | Range |
|---|---|---|---|---|
| function_tt | 0 errors | 0 | tt | |
| function_corners | 0 errors | 0 | all five corners | 0 to 0 |
| read_access | at most 5 ns | 3.96 ns | ss, -40 C | 2.95 to 3.96 ns |
| bitline_split | at least 120 mV | 1000 mV | fs, 125 C | 1000 to 1320 mV |
| write_time | at most 2 ns | 0.86 ns | ss, -40 C | 0.24 to 0.86 ns |
| snu_recovery | at most 2 ns | 0.115 ns | ss, 125 C | 0.023 to 0.115 ns |
| dnu_recovery | 0 cases lost | 0 | all five | |
| read_snm | at least 100 mV | 280 mV | ss, 125 C, sample 24 of 30 | 280 to 307 mV |
| active_power | at most 200 uW | 370 uW, not met (sequencer 74 uW) | tt, 27 C | |
| standby_leakage (stretch) | at most 2 nA a bit | 324 nA a bit, not met | ff, 1.32 V, 125 C | |
| sense_margin (own row) | 0 wrong reads at a 120 mV split | 0 | ss, 30 samples, cold and hot | |
| dnu_recovery_ns (own row) | at most 2 ns | 0.112 ns | ss, -40 C | 0 to 0.112 ns |
| dnu_18fc (own row) | 0 cases lost at 18 fC | 1, not met (<I1,I2> storing 0) | ss, -40 C | 0 to 1 |
| upset_mismatch (own row) | 0 cases late by 2 ns | 0, worst recovery 0.29 ns | ss, 30 samples, cold and hot | |
| row_write (own row) | 0 cell writes over 2 ns | 0, worst write 1.10 ns | fs, -40 C, 30 samples | worst 0.64 ns at ss, 0.41 ns at sf |
| column_split (column, own row) | at least 120 mV | 994 mV | fs, 125 C | 994 to 1322 mV |

The column passed DRC with zero errors in the kit's KLayout deck and matched its schematic in LVS (cell 57.6 um2, column 920.8 um2).
Both planted faults were caught: the decoder alias (tests/faults/decoder_alias.patch) failed function_tt, and the misplaced gate contact in the column (tests/faults/bitcol_gate_node.patch) failed LVS.
The model, sequencer bench, reset test and flow rows are open, and signoff/pending lists each with its reason.
Of the 8 unprotected pair cases, one (<I3,I4> storing 1, 15 fC) was lost at ss, -40 C; they are printed, not judged.
The macro bench took 552 to 678 s of analysis a corner.

The power bench splits the charge of one write and one read at tt (pC, from the PMOS channel currents of each block; the rest holds the cells and the charge that returns to VDD through gate and well capacitance):

| Block | Write | Read |
|---|---|---|
| precharge restore | 2.05 | 1.37 |
| write drivers | 1.67 | 0.17 |
| row header (rail) | 0.89 | 0.11 |
| sense amplifiers, latches and outputs | 0.06 | 0.80 |
| control-line buffers | 0.55 | 0.55 |
| decoder and row supplies' logic | 0.54 | 0.54 |
| rest | 1.24 | -0.57 |
| all of VDD | 7.00 | 2.96 |

The sequencer adds 74 uW from VDDD. The design failures explain why the row is out of reach for this architecture.

## Use

`make` builds the sequencer and runs the function bench (the march) at the typical corner.
`make layout` draws the bit cell and the 16-cell column (build/gds/rhbd10t.gds and bitcol.gds) with layout/bitcol.py.
`make qcrit` searches the critical charge of every node and pair at every corner and rewrites qcrit/qcrit.csv, outside CI (about 10 min on 5 cores); it must be run again whenever the cell changes, and the qcrit bench in CI fails when the table no longer fits the cell.
`make flow` runs the sequencer's OpenROAD flow, and `make seqbench` and `make resettest` its logic benches.
`make test` builds everything from source, runs our own tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.
CI runs `bash .ci/run`, which installs pytest and calls `make test`.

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
| layout/ | layout/bitcol.py, which draws the cell and the column with klayout.db (doc/bitcol_cell.png and doc/bitcol_column.png are drawn from its GDS) |
| rtl/, synth/, scripts/ | the sequencer, the macro model, the sequencer's Yosys script and the netlist converter |
| flow/ | the sequencer's OpenROAD flow and its late-CLK50 gate-level case (doc/flow.rst) |
| qcrit/ | the critical-charge search that `make qcrit` runs, and the table it writes (doc/qcrit.rst) |
| benches/ | ngspice decks; macro, access, power, standby, upset, upsetmc, rowwrite and rsnm are written by benches/make_decks.py; benches/model/ is the model bench (doc/model.rst) and benches/qcrit_check.py the critical-charge check |
| benches/blocks/ | block benches used while sizing, outside CI |
| signoff/ | baolatch.toml (the macro, kind models, with the drawn column extracted), bitcol.toml (the drawn column, kind analog), the locked limits and the pending list |
| tests/ | the sequencer's Icarus bench, its reset test and its bench around the model, the tests of the netlist converter and the deck writer, hand-written test inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (drawn by doc/plots.py), the design review table, the design failures, the crossing runs and the notes on the model, the flow and the critical charge |

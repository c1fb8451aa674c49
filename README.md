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

## Results

Every figure is from the schematic (no layout is drawn yet) and comes from the `signoff run signoff/baolatch.toml` of one CI run in a clean clone (commit 90ff24f).
Rows with `at` reach -40 and 125 C at each corner. The macro, access, power and standby benches run the whole top level.
The macro bench runs the sequencer RTL in Icarus through d_cosim, with digital clocks that only the RTL reads, and the sequencer's outputs leave through kit buffers.
The access, power and standby benches run the synthesised sequencer as transistors.

| Row | Limit | Worst figure | Where | Range |
|---|---|---|---|---|
| function_tt | 0 errors | 0 | tt | |
| function_corners | 0 errors | 0 | all five corners | 0 to 0 |
| read_access | at most 5 ns | 4.31 ns | ss, -40 C | 3.09 to 4.31 ns |
| bitline_split | at least 120 mV | 996 mV | fs, 125 C | 996 to 1318 mV |
| write_time | at most 2 ns | 1.22 ns | sf, -40 C | 0.36 to 1.22 ns |
| snu_recovery | at most 2 ns | 0.130 ns | ss, 125 C | 0.035 to 0.130 ns |
| dnu_recovery | 0 cases lost | 0 (and 0 of the 8 other pairs) | all five | |
| read_snm | at least 100 mV | 295 mV | ss, 125 C, sample 24 of 30 | 295 to 319 mV |
| active_power | at most 200 uW | 502 uW, not met (sequencer 114 uW) | tt, 27 C | |
| standby_leakage (stretch) | at most 2 nA a bit | 240 nA a bit, not met | ff, 1.32 V, 125 C | |
| sense_margin (own row) | 0 wrong reads at a 120 mV split | 0 | ss, 30 samples | |
| write_trip (own row) | 0 static writes failed | 0, trip at 37 mV | fs, -40 C | 37 to 106 mV |

The model, sequencer bench, reset test and flow rows are open, and signoff/pending lists each with its reason.
The macro bench took 386 to 451 s of analysis a corner (its rusage line in the run log), and the whole CI run 18 min on this machine.

The 20 upset cases at tt, 1.2 V, 27 C (`signoff sim signoff/baolatch.toml upset --corner tt --at temp=27`):

| Case | Stored | Nodes struck | Charge | Recovery | Lost |
|---|---|---|---|---|---|
| single | 1 | I1 / I2 / I3 / I4 | 30 fC | 60 / 55 / 60 / 60 ps | no |
| single | 0 | I1 / I2 / I3 / I4 | 30 fC | 60 / 60 / 55 / 60 ps | no |
| protected | 1 | <I1,I4> / <I2,I3> | 15 fC each | 0 / 25 ps | no |
| protected | 0 | <I1,I2> / <I3,I4> | 15 fC each | 0 / 0 ps | no |
| other | 1 | <I1,I2> <I1,I3> <I2,I4> <I3,I4> | 15 fC each | 0 ps | no |
| other | 0 | <I1,I3> <I1,I4> <I2,I3> <I2,I4> | 15 fC each | 0, 0, 25, 0 ps | no |

A recovery of 0 ps means that no node left the band of 10% of VDD around its stored level.

## Use

`make` builds the sequencer and runs the function bench (the march) at the typical corner.
`make layout` draws the bit cell and the 16-cell column (build/gds/rhbd10t.gds and bitcol.gds) with layout/bitcol.py.
`make test` builds everything from source, runs our own tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.
CI runs `bash .ci/run`, which installs pytest and calls `make test`.

The project needs these tools from the machine: ngspice with its d_cosim library for Icarus (ivlng), Yosys with read_slang, Icarus Verilog, Python 3 with pytest, the klayout Python module ($PYTHON_EXE), the IHP SG13G2 PDK under $PDK_ROOT and `signoff`.
`signoff` is the sign-off command of this project. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that what failed is listed in signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level baolatch.spice |
| layout/ | layout/bitcol.py, which draws the cell and the column with klayout.db (doc/bitcol_cell.png and doc/bitcol_column.png are drawn from its GDS) |
| rtl/, synth/, scripts/ | the sequencer, its Yosys script and the netlist converter |
| benches/ | ngspice decks; macro, access, power, standby, upset, upsetmc, rowwrite and rsnm are written by benches/make_decks.py |
| benches/blocks/ | block benches used while sizing, outside CI |
| signoff/ | baolatch.toml (the macro, kind models, with the drawn column extracted), bitcol.toml (the drawn column, kind analog), the locked limits and the pending list |
| tests/ | the sequencer's Icarus bench, the tests of the netlist converter and the deck writer, and the planted faults in tests/faults/ |
| doc/ | the design review table, the design failures and the crossing runs |

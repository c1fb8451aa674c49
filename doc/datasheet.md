# baolatch datasheet

baolatch is a 16-word by 16-bit SRAM macro for IHP SG13G2 whose RHBD10T cell keeps its data through any single-node upset and through double-node upsets on its protected pairs.
It serves as the scratch and configuration store of a safety controller.
One read or one write is made in each cycle of a 50 MHz access clock, timed in eight 2.5 ns phases of a 400 MHz phase clock by a small sequencer of sg13g2_stdcell cells.
Every analog block is hand-written SPICE on sg13_lv MOS. The bit cell, its 16-cell column, the replica column and the 16 x 16 array are drawn, and the cell and both columns are extracted.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK50 | input | access clock; an access starts at its rising edge |
| CLK400 | input | phase clock, eight cycles a CLK50 cycle; CLK50 lags its rising edge by 0 to 0.7 ns |
| RST_N | input | sequencer reset, active low; one idle CLK50 cycle must follow it |
| CE | input | access enable; with CE low no precharge is released and no wordline rises |
| WE | input | 1 writes, 0 reads |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VDD, VSS | supply | 1.0 to 1.32 V |
| VDDD | supply | sequencer supply, tied to VDD outside the macro |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDD | 1.0 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| CLK50 frequency | | 50 | 50 | MHz |
| CLK400 frequency | | 400 | 400 | MHz |
| CLK50 lag after the CLK400 rising edge | 0 | | 0.7 | ns |
| CLK50 high time | | 10 | | ns |
| Setup of CE, WE, A, D before the CLK50 rising edge | 1.0 | | | ns |
| Hold of CE, WE, A, D after the CLK50 rising edge | 10.0 | | | ns |
| Output load on each Q | | 10 | | fF |

Setup and hold are taken from CLK50, the later of the two clocks. A divide-by-8 flip-flop on CLK400 with one buffer makes such a CLK50 at every corner.
The sequencer takes CE and WE at the edge in latches that the CLK50 rise closes, so a change after the hold moves nothing, even while CLK50 is still high.

The sign-off corners are tt (1.2 V, 27 C), ss (1.0 V, -40 C), ff (1.32 V, 125 C), sf (1.0 V, -40 C) and fs (1.0 V, 125 C), and rows marked with both temperatures are also run at -40 and 125 C at each corner.

## Access cycles

Phase n runs from n x 2.5 ns to (n+1) x 2.5 ns after the CLK50 rising edge, and each control signal changes at a CLK400 rising edge.

```
phase   | 0  | 1  | 2  | 3  | 4  | 5  | 6  | 7  | 0
CLK50   /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________/‾‾‾‾
inputs  === stable ==========X========================
read
PRE_B   /‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________/‾‾‾‾
WLEN    /‾‾‾‾\__________________________________/‾‾‾‾
SAE     _____/‾‾‾‾‾‾‾‾‾\_____________________________
Q       =============X= new data, held until the next read
write
PRE_B   /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________/‾‾‾‾
WLEN    /‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________/‾‾‾‾
WEN     /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________/‾‾‾‾
```

The last phase 0 belongs to the next access. WLEN enables the decoder, whose selected wordline follows it.
In a read, precharge is released and the wordline rises in phase 0, and the sense amplifiers fire from phase 1 to the end of phase 2, so Q is valid before phase 3 begins.
The read wordline does not last all of phase 0. A replica column of 16 cells wired to read 1, opened by a replica row in every read, trips an inverter once its dummy bitline has fallen, and STOP then cuts and grounds the wordline drivers' supply, which ends the selected row a few hundred picoseconds after it rose. The bitlines keep the split they had at the cut until SAE. WLEN itself still falls at the phase 1 edge, and STOP falls when the dummy bitline is precharged in phase 3.
In a write, the wordline is high for phases 0 to 2 and the write drivers stay on through phase 3.
While the wordline of a row rises in a write, that row's header cuts the supply of the holders P1 and P4 for a few hundred picoseconds, and the whole row of 16 bits is written at once.
A cycle with CE low moves none of PRE_B, WLEN, SAE and WEN, anywhere in the CLK50 window, and neither does a CE that rises after its hold while CLK50 is still high.
The sequencer samples CLK400 just after each CLK50 edge, and the sample decides the next access, so an edge that leads CLK400 or lags it by more than about 1 ns makes the next edge start nothing.
In transistor runs of the routed sequencer alone, a lag of 0.8 ns was accepted and 1.0 ns refused at ss, -40 C, and 1.1 ns accepted and 1.2 ns refused at ff; one run of an earlier netlist at ss refused 0.85 ns in the deselect bench, so the stated window ends at 0.7 ns.
A CLK50 that stops starts nothing, and its first edge after the stop runs an access if the edge before the stop was in the window. The count waits for CLK50, so an edge late by whole CLK400 periods still runs its access.
After RST_N rises, the first CLK50 edge is an idle cycle.

## Results

Every figure below comes from one `bash .ci/run` in a clean clone of commit b25cefe (`signoff run` of signoff/baolatch.toml, signoff/bitarray.toml and signoff/bitcol.toml).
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
Every copy of our own subcircuits is a repeated instance, and no deck puts m on one (tests/test_make_decks.py checks every deck that benches/make_decks.py and the model bench write).
The access and deselect benches run a reduced top level: the routed sequencer, the control drivers, the decoder with all 16 wordlines and row supplies, the replica, column 15 whole, and the other 15 columns as 15 instances of one load subcircuit that holds their gates on PRE_B, SAE and WEN. The march and the power bench run the whole top level.
The drawn cell, column, replica cell, replica column and array have no DRC error in the kit's KLayout deck and match their schematics in LVS (cell 6.02 x 9.06 um, 54.5 um2; column 6.02 x 144.96 um, 872.7 um2; array with its replica column 102.34 x 144.96 um, 14,835 um2).
The access devices N5 and N6 are drawn as two fingers around one bitline contact, which took 1 um off the cell's height and cut each cell's bitline junction from 1.02 to 0.57 um2.
Five planted faults are caught: a decoder alias fails decoder_selection, a sense enable decoded a phase late fails sequencer_bench, a slow sense path fails model_read_access, CE taken by a flip-flop at the CLK50 rise in place of its latch (as the old phase 0 hold term took it) fails deselected_cycle, and a gate contact on the wrong node of the column fails LVS.

## Power

The power bench alternates a write and a read on row 15 with every bit flipping, at tt, 1.2 V and 27 C, and splits each access's charge from VDD by the PMOS channel currents of each block (pC, the mean of two accesses, and their sum for a 40 ns pair).
Beside each block it prints the plan's aim and a floor, the capacitance that the block must switch times the swing that the access needs (the bitline's capacitance is measured from the read's restore charge and split, the rest is summed from the netlists' gate widths at 0.6 fF an um).
The rest holds the cells and the charge that returns to VDD through gate and well capacitance, which is why it is negative in a read.

| Block | Write | Read | Pair | Aim | Floor |
|---|---|---|---|---|---|
| precharge restore | 1.86 | 0.42 | 2.28 | 1.65 | 1.28 |
| write drivers | 1.68 | 0.06 | 1.74 | 0.90 | 0.06 |
| row header (rail) | 0.88 | 0.06 | 0.94 | 0.45 | 0.00 |
| sense amplifiers, latches and outputs | 0.06 | 0.81 | 0.87 | 0.55 | 0.19 |
| control-line buffers | 0.59 | 0.57 | 1.15 | 0.70 | 0.22 |
| decoder, replica row and row supplies' logic | 0.69 | 1.00 | 1.69 | 0.70 | 0.29 |
| replica trip gate, STOP and dummy precharge | 0.02 | 0.34 | 0.36 | 0.10 | 0.07 |
| rest (cells, and charge back through gates and wells) | 1.21 | -0.59 | 0.62 | 0.35 | 0.15 |
| sequencer (VDDD) | | | 2.33 | 0.90 | 0.10 |
| all | 6.99 | 2.66 | 11.99 | 6.30 | 2.36 |

The whole macro draws 358 uW, 70.0 uW of it in the sequencer on VDDD (the clean-clone run of commit b25cefe named in the results; transistors with the extracted cell, column and replica column), against the 200 uW limit, whose 6.67 pC a pair the aims (6.3 pC) fit and the floors (2.4 pC) leave room for.
The replica took the read's precharge restore from 1.37 to 0.42 pC, and its own row, cut and trip gate spend 0.8 pC of that again.

## Critical charge

The critical charge is the least charge a struck node (2 ps rise, 50 ps fall) that upsets the cell on its row rail, found by `make qcrit` at each corner's own supply and temperature on the extracted cell (qcrit/qcrit.csv holds all 20 cases a corner, and doc/qcrit.rst the method).
A case marked x ends with its nodes between the states, which the model reports as an unknown bit.
The qcrit bench of the sign-off run strikes each single node and protected pair 1 fC below and above its recorded charge at every corner and found no disagreement.

| Corner | Lowest protected pair | Lowest single node | Lowest of all |
|---|---|---|---|
| tt, 1.2 V, 27 C | 34.5 fC, <I1,I2> storing 0 (x) | 57.5 fC, I3 storing 0 | 26.5 fC, <I3,I4> storing 1 (x) |
| ss, 1.0 V, -40 C | 17.5 fC, <I1,I2> storing 0 (x) | 35 fC, I3 storing 0 | 13.5 fC, <I3,I4> storing 1 (x) |
| ff, 1.32 V, 125 C | 49.5 fC, <I1,I2> storing 0 (x) | 85.5 fC, I3 storing 0 | 38.5 fC, <I3,I4> storing 1 (x) |
| sf, 1.0 V, -40 C | 21.5 fC, <I1,I2> storing 0 (x) | 47 fC, I3 storing 0 | 17 fC, <I3,I4> storing 1 (x) |
| fs, 1.0 V, 125 C | 23.5 fC, <I1,I2> storing 0 (x) | 39 fC, I3 storing 0 | 18.5 fC, <I3,I4> storing 1 (x) |

I1 and I2 storing 0, and I3 and I4 storing 1, held at 128 fC, the top of the search, at every corner.

## Drain spacing

layout/bitcol.py measures the edge-to-edge spacing of the drains under the storage-node contacts from the drawn array and writes it to build/gds/spacing.txt.
A strike that spreads over two drains can upset the cell where the pair is unprotected, so the unprotected pairs <I1,I3> and <I2,I4> are kept on opposite sides of the cell.
Drains of neighbouring cells belong to different bits, so a strike shared by two cells leaves each of them one struck node, which the single-node row covers up to its critical charge.

| Pair | Spacing | Drains | Protected |
|---|---|---|---|
| <I1,I2> | 0.64 um | N1 and N5 to N2 | storing 0 |
| <I1,I3> | 1.82 um | N1 and N5 to N3 | no |
| <I1,I4> | 2.80 um | N1 and N5 to N4 and N6 | storing 1 |
| <I2,I3> | 0.64 um | P2 to P3 | storing 1 |
| <I2,I4> | 1.82 um | N2 to N4 and N6 | no |
| <I3,I4> | 0.64 um | N3 to N4 and N6 | storing 0 |
| left or right neighbour, NMOS | 0.50 um | N5 (I1) to N6 (I4) | one node in each cell |
| left or right neighbour, PMOS | 1.56 um | P1 (I1) to P4 (I4) | one node in each cell |
| upper neighbour (VDD edge) | 1.74 um | P2 (I2) to P2 (I2) | one node in each cell |
| lower neighbour (wordline edge) | 2.38 um | N5 (I1) to N5 (I1) | one node in each cell |

Folding N5 and N6 brought the facing NMOS drains of side-by-side cells to 0.50 um, closer than the 1.56 um PMOS pair that was the nearest before, and left the unprotected pairs at 1.82 um.

## Plots

The plots are drawn by doc/plots.py from build/signoff/baolatch/spec/values.csv of the sign-off run named above (transistors, with the cell and column extracted).

![Read access over corner and temperature](read_access.png)

![Bitline split at SAE and write time](split_write.png)

![Upset recovery](upset_recovery.png)

signoff keeps the figures of each run but not its waveforms, so the bitline, write and upset waveforms are not plotted here.

## Known limits

- Active power is 358 uW at tt against the 200 uW limit. Every write swings one bitline of each column fully, each flip runs through the cell's stage fights with devices as wide as the upset rows need, the replica's cut costs about as much as it saves in a read, and the sequencer takes 2.3 pC a pair. The design failures give the four recorded attempts and the block table ("Active power attempts"), and the sizing search (doc/cellsearch.rst) found no cheaper cell that keeps every row.
- The sequencer draws 70.0 uW against its 45 uW share, although its count stops between accesses; a flip-flop of this library costs about 40 fJ an edge, and the count with its clock gate takes 23 uW ("Sequencer power attempts", four attempts).
- A CLK50 whose lag jumps out of the window from one edge to the next can run one access with a short phase 0, because the sample of an edge decides only the next access.
- <I1,I2> storing 0 at 18 fC a node is lost at ss, -40 C (critical charge 17.5 fC), so the 18 fC margin row is not met there. The specification's 15 fC is met at every corner. P2 at 8 um recovers the case but slows a row write past 2 ns at fs, -40 C.
- The unprotected pair <I3,I4> storing 1 upsets from 13.5 fC at ss, -40 C. Unprotected pairs are reported and not required.
- Standby leakage is 345 nA a bit at ff, 1.32 V, 125 C, against the 2 nA stretch goal.
- The model's read access is judged against the transistors at each corner's own temperature and supply. Its write time is modelled but not judged, and it models no power.
- The sequencer's slack is judged with the stock slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty only; the transistor benches run its routed netlist at 1.0 V, -40 C. Its output budget of 0.7 ns is missed by 0.21 ns at the slow Liberty, where the count's clock gate and flop take 0.54 ns before the two gates to each output (three attempts in the design failures), while read access on transistors is 4.13 ns at ss, -40 C.
- The crossings (ss at -40 C and 1.0 V, ff at 125 C and 1.0 V, and MOS against capacitor corners) were run once outside CI on this revision's working tree, and doc/crossings.rst gives their results.
- The row write misses at fs, -40 C in 3 of 30 mismatch samples since the access devices were folded (16 writes slow in two samples, one 0.08 ns late in a third). Two attempts are recorded in the design failures ("Row write at fs after the fold").
- The split at SAE spreads from about 200 mV at ss and sf, -40 C to about 380 mV at ff, 125 C, because the replica row leads a read row by most where PMOS is slow.
- The four-access-transistor 12T variant is not built.

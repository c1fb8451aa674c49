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

Every figure is from the schematic (no layout is drawn yet), simulated with `signoff sim` or `signoff run` on the configuration signoff/baolatch.toml.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| snu_recovery | at most 2 ns | 0.035 to 0.130 ns | all five, -40 and 125 C | signoff run |
| dnu_recovery | 0 cases lost | 0 (and 0 of the 8 other pairs) | all five, -40 and 125 C | signoff run |
| standby_leakage (stretch) | at most 2 nA a bit | 240 nA a bit, not met | ff, 1.32 V, 125 C | signoff sim, standby |
| read_access | at most 5 ns | 3.39 ns | tt, 27 C | signoff sim, access |
| bitline_split | at least 120 mV | 1199 mV | tt, 27 C | signoff sim, access |
| write_time | at most 2 ns | 0.51 ns | tt, 27 C | signoff sim, access |
| active_power | at most 200 uW | 483 uW (sequencer 116 uW), not met | tt, 27 C | signoff sim, power |
| function_tt | 0 errors | 0 errors in a four-access run on row 15; the 64-access march is not run in CI yet | tt | signoff sim on a shortened macro deck |

Every other row of the specification is open; signoff/pending lists each with its reason.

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

`make` builds the sequencer netlist and runs the function bench at the typical corner.
`make test` builds everything from source, runs our own tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.
CI runs `bash .ci/run`, which installs pytest and calls `make test`.

The project needs these tools from the machine: ngspice, Yosys with read_slang, Icarus Verilog, Python 3 with pytest, the IHP SG13G2 PDK under $PDK_ROOT and `signoff`.
`signoff` is the sign-off command of this project. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that what failed is listed in signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level baolatch.spice |
| rtl/, synth/, scripts/ | the sequencer, its Yosys script and the netlist converter |
| benches/ | ngspice decks; macro, access, power and standby are written by benches/make_decks.py |
| benches/blocks/ | block benches used while sizing, outside CI |
| tests/ | the sequencer's Icarus bench and the converter's tests |
| doc/ | the design review table and the design failures |

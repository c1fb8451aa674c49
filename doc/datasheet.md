# baolatch datasheet

baolatch is a 16-word by 16-bit SRAM macro for IHP SG13G2 whose RHBD10T cell keeps its data through any single-node upset and through double-node upsets on its protected pairs.
It serves as the scratch and configuration store of a safety controller.
One read or one write is made in each cycle of a 50 MHz access clock, timed in eight 2.5 ns phases of a 400 MHz phase clock by a small sequencer of sg13g2_stdcell cells.
Every analog block is hand-written SPICE on sg13_lv MOS, and the bit cell and its 16-cell column are drawn and extracted.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK50 | input | access clock; an access starts at its rising edge |
| CLK400 | input | phase clock, eight cycles a CLK50 cycle, rising edges aligned with CLK50's |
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
| Setup of CE, WE, A, D before the CLK50 rising edge | 1.0 | | | ns |
| Hold of CE, WE, A, D after the CLK50 rising edge | 10.0 | | | ns |
| Output load on each Q | | 10 | | fF |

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
In a write, the wordline is high for phases 0 to 2 and the write drivers stay on through phase 3.
While the wordline of a row rises in a write, that row's header cuts the supply of the holders P1 and P4 for a few hundred picoseconds, and the whole row of 16 bits is written at once.
A CLK50 edge that does not fall on the expected CLK400 edge, or a stopped CLK50, leaves the macro precharged and starts no access.

## Results

RESULTS_TABLE

## Power

POWER_TABLE

## Critical charge

QCRIT_TABLE

## Plots

The plots are drawn by doc/plots.py from the values.csv of the sign-off run named above.

![Read access over corner and temperature](read_access.png)

![Bitline split at SAE and write time](split_write.png)

![Upset recovery](upset_recovery.png)

signoff keeps the figures of each run but not its waveforms, so the bitline, write and upset waveforms are not plotted here.

## Known limits

LIMITS

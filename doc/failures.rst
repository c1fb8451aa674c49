Design failures
===============

Bit cell lost upsets at minimum drive
-------------------------------------

With every cell device at 1 um, the bare-cell upset bench lost <I2,I3> storing 1 and <I1,I2> storing 0 at tt, and at ss also the single-node cases I2 storing 1 and I3 storing 0.
The struck nodes settled at ratio levels long enough for the gates they feed to follow.
We hardened the cell by drive (P1 to P4 at 4 um, N1 to N4 at 1.5 um), which keeps every excursion short and shallow, and every case recovers at all five corners, cold and hot.

Series write driver could not overpower the cell
------------------------------------------------

A write driver with the WEN and data devices in series (3 um each) left BL at 0.32 V at tt against the cell's 4 um P4 through its 2 um N6, so no write completed and the first macro run read 16 errors in 32 checked bits.
Each side now has its own pull-down of 5 um, gated by a local AND of WEN and the data, and 2 um cross-coupled keepers hold the high bitline.
The same four-access run then read no error.

Trailing star comments broke the netlist
----------------------------------------

A size reason written after the device as ``* text`` is not a comment in ngspice, so its last word was read as a subcircuit name.
Reasons after a device now start with ``;`` or ``$``.

Active power far over its limit
-------------------------------

The first power run drew 483 uW at tt against 200 uW, 116 uW of it in the sequencer.
The 2 um access devices discharge a bitline to the rail within the 2.5 ns wordline pulse (the access run split 1199 mV where 120 mV is needed), so every column swings one bitline fully on each read and each write.
The revision cut the write and read charge (see the notes below), and the row is still not met. The recorded attempts are listed under "Active power attempts".

Counter locked out of its sequence
----------------------------------

A plain four-bit Johnson counter has a second closed loop through its eight unused states, so an upset counter bit stopped every access until the next reset.
Forcing each unused state into the counter in the sequencer bench lost 77 checks.
Bit 2 now takes count[1] & (count[0] | count[2]), which equals count[1] on the Johnson states and brings every unused state back within five steps.

Macro bench over its time budget
--------------------------------

The march on the transistor sequencer cost about 34 s of CPU a cycle at tt, and with the sequencer RTL in d_cosim still 10 s a cycle (696 s for the march).
Two causes remained: the analog CLK400 and CLK50 sources set breakpoints on every edge, and ngspice cuts trtol from 7 to 1 as soon as an XSPICE device is present.
The clocks are now XSPICE oscillators that only the RTL reads, `set xtrtol=7` keeps the usual truncation tolerance, and inputs change at 10.5 ns, where precharge already sets the step.

Static write trip with 37 mV to spare
-------------------------------------

The first cut's static write (bitline swept to VSS, wordline at VDD, matched devices) completed at fs and -40 C only once the bitline was within 37 mV of VSS, so the write driver's low level had almost no margin.
The row header now starves P1 and P4 while N5 or N6 pulls their node down, which makes a static trip meaningless.
The write is judged instead by the row write bench: a whole row flipping on one rail in both directions, 30 fixed-seed samples at ss, sf and fs, 1.0 V, -40 C (row row_write).

Small access devices made the write dearer
------------------------------------------

With N5 and N6 cut from 2 um to 0.6 um, the row write bench at tt drew 3.1 pC from the cells' VDD for one write of 0 against 1.4 pC at 2 um, and took 0.61 ns against 0.35 ns.
I1 fell slowly, so P2 fought N2 and P3 fought N3 for longer, and the high bitline lent less help to I4 through N6.
We kept N5 and N6 at 2 um, where the flip is shortest, and later widened them to 3 um for the write under mismatch (below).

Header window lengthened the flip at tt
---------------------------------------

In the row write bench at tt the header's window (0.35 ns with 0.4 um delay inverters) cut the rail's charge but held P4 on a drained rail, so I4 rose and I3 fell only after the header came back.
The write took 0.57 ns against 0.43 ns with the header held on, and the sum of the supplies was no lower.
A shorter window (0.2 um delay inverters, N5 and N6 at 2 um) cost the same as the header held on (write of 0 at tt: 0.35 ns and 5.5 pC with the window, 5.4 pC without). The window's two timed edges are now 0.4 um NMOS pull-downs behind fast PMOS, so it lasts about as long as N5 or N6 takes to pull its node down and stretches at the corners where they are slow.
Its use is the write margin at the skewed corners, not the charge.

Wide holders stalled the write of 1 on the rail
-----------------------------------------------

With P1 and P2 at 6 um and N5 and N6 at 1 um, the write of 1 at fs, 125 C, 1.0 V stalled for 4.3 ns.
After the window the 16 cells' P1 devices all fought N1 (gated by I2, which the wide P2 held high), and their current dropped the rail to 0.63 V through a 40 um header, so P1 lost.
An 80 um header still left 2.3 ns.
The write of 1 needs P1 with N5 to beat N1, so N5 and N6 went back to 2 um and P1 stays at 4 um.

Protected pair <I1,I2> storing 0 on the extracted cell
------------------------------------------------------

Once the upset bench struck the extracted cell on its row rail, <I1,I2> storing 0 was lost at ss, 1.0 V, -40 C at 15 fC, with P2 at 4 um.
The strike lifts I1 and drains I2 together, and each is the other's holder's gate (N1 gated by I2, P2 gated by I1), so both holders turn off and the cell ends with every device off.
P2 at 6 um holds I2 long enough that N1 stays on, and the case recovers in 0.11 ns at ss, cold and hot.
At 18 fC the same case is still lost at ss, -40 C. P2 at 8 um recovers it in 0.09 ns, but it holds I2 high through the write of 1 for longer, and raised that write's charge from 6.1 to 8.8 pC in the row write bench at tt (schematic cell, N5 and N6 at 2 um), so we kept 6 um and listed the 18 fC row as unmet.
P2 is now 7 um (see "Mismatch upsets late once the strike was resolved"); 8 um recovers the 18 fC case at ss, cold and hot, in 0.10 ns, but slows the row write past 2 ns at fs, -40 C.

Write of 1 stalled under mismatch at fs, -40 C
----------------------------------------------

The first row write run with mismatch (30 samples at fs, 1.0 V, -40 C, N5 and N6 at 2 um) lost the write of 1 in half of the samples, all 16 cells at once.
In one cell the header's return let P4 (4 um, fast) pull I4 back against N6 (2 um, slow) before I1 had risen, so its P4 drained the shared rail through N6 into the low bitline (0.62 mA through the header), and every cell's I1 then sat at the sagging rail, 0.87 V.
A longer window (0.7 um delay devices) did not help, because the race is decided when the rail comes back.
With N2 at 2 um and N5 and N6 at 3 um, so that N6 beats P4 even at full rail, the same 30 samples wrote every cell within 1.20 ns.

Read wordline pulse could not cut the split safely
--------------------------------------------------

A self-timed cut of the read wordline (a delay of two long-channel inverters gating WLEN when WEN is low) was tried so that the split at ss would be near 250 mV.
With 0.5 um delay devices the wordline of row 15 never passed 0.34 V at ss, -40 C. With 0.7 um it made a 0.5 ns pulse that split only 100 mV at ss while tt still split 1199 mV. With 1 um ss split 1010 mV and the bitlines were fully discharged at every corner.
The cell's read current changes too much over the corners for one delay, so the pulse was left out and the read wordline stays the sequencer's phase 0.
The sense amplifier was still resized for a small split (16 amplifiers now take 0.58 pC a read where they took 1.46 pC).

Probes on the extracted column
------------------------------

With bitcol extracted inside the macro, ``v(xdut.xcol15.xc15.i1)`` is not found, because the extracted column is flat and its nets are named ``xc15_i1``.
The access bench probes ``xdut.xcol15.xc15_i1`` and so on.
A cell instantiated directly in a deck (the upset and row write benches) keeps its node names.

Active power attempts
---------------------

Every figure here is from the power bench at tt, 1.2 V, 27 C (alternating write and read on row 15, every bit flipping, sequencer included), with the drawn column extracted.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Active power
     - Sequencer
   * - 1
     - first cut: no row header, sense amplifier sized for a 1 V split, Johnson counter
     - 502 uW
     - 114 uW
   * - 2
     - row header, resized sense amplifier, P2 at 8 um, N5 and N6 at 2 um, Johnson counter
     - 401 uW
     - 114 uW
   * - 3
     - as 2 with P2 at 6 um, N2 at 2 um, N5 and N6 at 3 um, and the Gray-count sequencer
     - 370 uW
     - 74 uW
   * - 4
     - replica-timed read wordline, N5 and N6 folded, the routed sequencer of two-gate outputs; the cell's sizing search found no cheaper cell
     - 358 uW
     - 70.0 uW

Attempt 2 was a `signoff sim` of the working tree, and attempt 3 is the clean-clone run of commit eec4d72 that the README names. The charge of attempt 3 a 40 ns pair was 7.0 pC for the write (precharge restore 2.05, write drivers 1.67, rail header 0.89, control lines 0.55, decoder 0.54 and 1.24 for the rest, which holds the cells), 3.0 pC for the read (precharge restore 1.37, sense amplifiers 0.80, control lines 0.55, decoder 0.54) and 2.5 pC for the sequencer, against 6.7 pC for the whole limit.

The row is not met, and the three attempts show why it is out of reach for this architecture:

- Each write and each read swings one bitline of every column fully (about 55 fF at 1.2 V, 1.1 pC over 16 columns), because the cell's read current discharges the bitline within the wordline at every corner and a read wordline short enough to stop that did not raise row 15's wordline at ss.
- Each flip of this cell runs through stage fights (P2 against N2 and P3 against N3 until I3 or I1 has turned, and P1 or P4 against its access device until the header window), and the devices are as wide as the upset rows need.
- The sequencer's count runs through the idle phases so that a misaligned or stopped CLK50 is caught, which costs 33 uW of its 74 uW.

With P2 at 7 um (see "Mismatch upsets late once the strike was resolved") active power reads 382 uW in the clean-clone run of commit 7f1cfea.

Attempt 4 is the clean-clone run of commit 45b8486, the revision with the replica (pC a 40 ns write-read pair; the aims are the plan's, the replica's its own, and a floor is the capacitance that a block must switch times the swing the access needs, as the power bench prints them).

.. list-table::
   :header-rows: 1

   * - Block
     - Write
     - Read
     - Pair
     - Aim
     - Floor
   * - precharge restore
     - 1.86
     - 0.42
     - 2.28
     - 1.65
     - 1.28
   * - write drivers
     - 1.68
     - 0.06
     - 1.74
     - 0.90
     - 0.06
   * - row header (rail)
     - 0.88
     - 0.06
     - 0.94
     - 0.45
     - 0.00
   * - sense amplifiers, latches and outputs
     - 0.06
     - 0.81
     - 0.87
     - 0.55
     - 0.19
   * - control-line buffers
     - 0.59
     - 0.57
     - 1.15
     - 0.70
     - 0.22
   * - decoder, replica row and row supplies' logic
     - 0.69
     - 1.00
     - 1.69
     - 0.70
     - 0.29
   * - replica trip gate, STOP and dummy precharge
     - 0.02
     - 0.34
     - 0.36
     - 0.10
     - 0.07
   * - rest (cells, and charge back through gates and wells)
     - 1.21
     - -0.59
     - 0.62
     - 0.35
     - 0.15
   * - sequencer (VDDD)
     - 
     - 
     - 2.33
     - 0.90
     - 0.10
   * - all
     - 6.99
     - 2.66
     - 11.99
     - 6.30
     - 2.36

The replica cut the read's precharge restore from 1.37 to 0.42 pC, but the cut itself costs about as much: the replica row swings a row's 32 access gates in every read, the drivers' supply is grounded and refilled, STOP and the dummy bitline swing fully, and the read's decoder and replica lines together rose from 0.53 to 1.34 pC.
The write is unchanged at 7.0 pC, since the sizing search (doc/cellsearch.rst) found no cell with less write charge that keeps every row, and the write's precharge restore, drivers and header are set by a full bitline swing against 4 um holders.
The sequencer alone takes 2.33 pC of the 6.67 pC limit. The floors add up to 2.4 pC, so the limit is not out of reach in principle, but with a full-swing write, a cell of these sizes and this sequencer the macro stays near 360 uW, and the row stays pending with these four attempts.

Meeting 200 uW would still need a write that swings its bitline less than fully, a cheaper replica cut, a cell that writes without internal fights (the four-access 12T variant is the candidate), and a sequencer clocked only around an access.

Upset bench under-resolved its strike
-------------------------------------

The strike currents are behavioural sources, which set no breakpoint, and the upset benches ran at the default tolerances with a 20 ps step limit.
Rerunning the upset bench at ss, 1.0 V, -40 C showed that the protected pair <I1,I2> storing 0 (the case that turns every device off) recovered in 0.11 ns as committed, in 2.7 ns with a time point forced at the strike's start, and in 0.31 to 9.1 ns at other step limits, tolerances and methods, while runs with a 5 ps step limit gave 0.27 ns (default tolerances) and 0.28 ns (reltol 1e-4), with or without the forced time point.
The same case in one mismatch sample of the mismatch upset bench read 0.15 ns as committed and 0.50 ns at a 5 ps step limit.
The case sits near a point where every device is off, so its timing depends on how the first picoseconds of the strike are integrated.
The benches now force a time point at the strike's start and run at reltol 1e-4 and trtol 1 with a 50 ps step limit, which came within 40 ps of the 5 ps runs on the full deck and 100 ps on the mismatch sample, at a quarter of the 5 ps runs' time.
The row write bench takes the same tolerances: its write at fs, -40 C, mismatch sample 1 read 0.93 ns as committed, 0.96 ns at a 5 ps limit and 0.96 ns now.
The 0.11 ns and 0.09 ns figures in "Protected pair <I1,I2> storing 0 on the extracted cell" came from the old bench; the figures from the new one are in the README's results.

Trapezoidal integration flipped an unselected cell
--------------------------------------------------

To cut the march's time, it was run with method=trap, which took 24% fewer time points at tt.
At ss, 1.0 V it read 5 wrong bits: the row 0 cell of column 15 fell from 1 to 0 inside one 0.63 ns step while row 1 was written, with its wordline at 0 V, and stayed there.
Gear integration at the same corner keeps the cell at its level through the whole march, so the flip is the method's, not the circuit's.
The whole-macro benches stay on gear and take KLU as their solver, which gives the same time points.

CI over 30 minutes
------------------

The clean-clone CI took 32 min: the spec stage is CPU-bound (about 184 CPU-minutes over 8 cores: access 55, march 46, row write 28, mismatch upset 25, upset 22) and the planted decoder fault then reruns the march at tt alone for 9.5 min.
The access and power benches now end with their last access cycle, the upset bench runs at tighter tolerances with a 50 ps step limit instead of 20 ps (above), and the whole-macro benches solve with KLU.
A 1 ns step limit on the access bench moved its figures at tt by under 2 ps, but at ss, -40 C the gate-level sequencer skipped the write at 100 ns in that run and every measure failed, so the access bench keeps its 50 ps limit.
The power bench keeps its 50 ps limit, because at 1 ns its active_uw read 2% lower.
With the model, qcrit, flow and logic benches added and P2 at 7 um, the clean-clone CI of commit 7f1cfea took 37 min 6 s: 27.5 min of spec (about 215 CPU-minutes, with access 52, march 50, row write 40, mismatch upset 27, upset 17, model 15 and qcrit 7) and 9.2 min of faults, where the decoder alias reruns the march at tt.
The same decks, the cell aside, ran up to 50% slower per run than in the clean-clone run of commit 0adf1cf a few hours before (row write 40 against 26 CPU-minutes, march 50 against 39), so the machine's speed varies from run to run.
The largest cut left is the access bench: the model bench's reduced access circuit (one column, with the other columns' inputs as gate loads) read within 5 ps of the whole macro at four corners in about a quarter of its time, so the plan's reduced access circuit would save about 40 CPU-minutes. A second clean-clone run, of commit 7c9f96c, took 32 min 26 s (24.8 min of spec and 7.4 min of faults) with the same figures.

Rather than put gate loads in place of the other columns, the benches now group equal copies, keeping every column's devices. Most of the devices simulated were equal copies: the 15 columns beside column 15 in the access bench, the even and the odd columns in the march, and the struck cell's 15 neighbours in the upset and qcrit benches.
Commit 536a985 runs each set of equal copies as one instance with m, which ngspice passes to every kit MOS below it (the kit's cparasitic takes no m, so the bitline loads that hold it are repeated), and starts the access and model benches from set initial conditions after the idle cycle.
Under mismatch the upset bench keeps the judged neighbour's own draw and runs the other 14 as one instance of 14, which the kit draws as the mean of 14 cells; the row write keeps all 16 cells apart, because each is judged.
The clean-clone CI of commit 536a985 exited 0 in 19 min 45 s: 13.8 min of spec (about 108 CPU-minutes: row write 35, march 26, access 15, model 9.5, mismatch upset 8, power 5, upset 4, qcrit 1.7) and 5.5 min of faults, with the same verdicts.
The power bench still runs the whole top level, and the row write (a third of the spec's CPU time) is as it was.
The row write's worst sample (fs, -40 C, sample 30) read 1.469 ns as committed, 1.469 ns at a 200 ps step limit in 6% less time, and 1.178 ns (0.29 ns short) at ngspice's default tolerances; it keeps its tolerances and its 50 ps limit.

With repeated instances in place of m (RR-5), the clean-clone CI of commit e322d81 took 160.9 CPU-minutes, over the aim of about 150.
The deselect bench has since lost a read that only repeated its node checks, the row write 6 ns of its precharge between the two writes (4 ns restore the bitlines), and the upset and row-write decks solve with KLU, which left the row write's 30 samples at fs unchanged.
The clean-clone CI of commit de593d9 still took 169.8 CPU-minutes and that of commit 5d2bfca 162.9, in 26 min; the same decks ran up to 8% slower per run than in the run of e322d81 (march 37.9 against 35.1 minutes, summed over the runs' wall times).
In the run of 5d2bfca the march took 37.3, the row write 25.7, the access bench 22.8, the mismatch upset 22.1, the upset bench 10.5, the deselect bench 7.1, the model bench 6.7 and qcrit 5.4 minutes, and the planted faults' reruns of the flow and the deselect bench about 8 and of the model bench about 7.
Each of the large ones is set by a row's own count (5 corners for the march, 90 samples for the row write, 60 for the mismatch upset), so the aim is missed by about 13 CPU-minutes; spread over 2 cores the same work is about 82 minutes, inside the 120-minute limit of such a machine.
The clean-clone CI of commit bcc4124, whose decks are those of 5d2bfca, took 178.8 CPU-minutes in 28.4 min with the same verdicts, so the machine's speed moved the figure by 10% between two runs of the same work.
With the replica column and the drawn array, the clean-clone CI of commit b25cefe took 271.1 CPU-minutes in 42 min on 8 cores, far over the aim of about 150; on 2 cores the same work would take over two hours, past the 120-minute limit of such a machine.

Late CLK50 left runts on the routed sequencer
---------------------------------------------

The gate-level case of the routed sequencer with the flow's delays, CLK50 one CLK400 period late, showed three runts at each Liberty corner: PRE_B after a read, PRE_B and WEN after a write, 0.13 to 0.30 ns wide.
The count had waited in 00, so its inverted top bit was high, and active still held the last access until the late edge cleared it, so the hold term of opening (active and the inverted count bit) was high as CLK50 rose.
The same overlap reaches WLEN through the gate that makes opened, where Icarus filters it as narrower than a gate delay.
The zero-delay sequencer bench samples 0.5 ns after each CLK400 edge and did not see it.
The hold term now takes aligned too, which the waiting phase 0 has already cleared, and the case shows no runt.

Mismatch upsets late once the strike was resolved
-------------------------------------------------

With the strike resolved (above), the mismatch upset bench at ss, 1.0 V, -40 C found <I1,I2> storing 0 at 15 fC not back within 2.2 ns in 3 of 30 samples (13, 26 and 27), with P2 at 6 um on the extracted cell.
This is the case that turns every device off, and only P2, gated by the struck I1, pulls I2 back.
P2 at 8 um brought all 30 samples back within 0.15 ns on the schematic cell, recovered the 18 fC case at ss, cold and hot, and grew the drawn cell from 57.6 to 63.6 um2.
But on the extracted cell it held I2 against N2 long enough in the row write of 1 that one cell of sample 30 at fs, -40 C took 2.07 ns, over the 2 ns of the row_write row, and active power rose from 370 to 383 uW.
N2 at 2.5 and 3 um did not help on the schematic cell, where even 2 um stalled whole rows at fs, -40 C in 17 of 30 samples, as in "Write of 1 stalled under mismatch at fs, -40 C".
P2 at 7 um (cell 60.6 um2) keeps all 60 mismatch upset samples back within 0.15 ns and every row write within 1.47 ns (fs, -40 C) on the extracted cell, and loses the 18 fC case at ss, -40 C again, so that row stays pending with P2 at 4, 6, 7 and 8 um as its attempts.

Clock gate cost what it saved
-----------------------------

A first stopping count took its clock from a sg13g2_lgcp_1 enabled by the running count or a new access.
In the sequencer alone at tt (Yosys netlist, buf_16 and buf_8 input loads on the outputs) it drew 61.7 uW against 74.0 uW for the running count, because the clock gate's latch sees every CLK400 edge and took 12.0 uW by itself.
The count's clock is now CLK400 through an AND gate whose enable, run, changes only at a CLK400 fall, so no latch runs at 400 MHz.

Alignment sample without setup
------------------------------

The flop that samples CLK400 just after each CLK50 edge first read CLK400 through an AND with CLK50 (to keep its input quiet while CLK50 is low) and was clocked through a sg13g2_dlygate4sd1_1.
The delay cell and the AND differ by only 0.03 ns at tt, so the sample missed its setup, never read high, and the sequencer started no access at all.
The sample now reads CLK400 directly behind a sg13g2_dlygate4sd2_1, which gives 0.17 ns at tt and 0.35 ns at ss, -40 C.

Alignment sample moved an open phase 0
--------------------------------------

With the sample flop feeding the opening term directly, an edge after a misaligned one opened phase 0 as soon as its own sample came in, about 0.5 ns after CLK50, with no access behind it, and an aligned edge after a misaligned one could drop an open phase 0 the same way.
tests/sequencer_tb.sv found the first case on the RTL.
The sample is now taken over by aligned at the CLK50 fall, so it only decides the next access.

Count missed its reset recovery at ss
-------------------------------------

In the first run at ss, 1.0 V, -40 C with CLK50 lagging 0.8 ns, run rose 0.94 ns after the CLK400 fall, because start waited for the active flop, and released the count's reset only 0.28 ns before the phase 1 edge.
The count missed that edge, run toggled back at the next fall, and the access ran five CLK400 periods late.
Start now takes aligned, which is settled before the edge, and the same run reads every access on time at lags of 0 and 0.8 ns at ss and ff.

Sequencer power attempts
------------------------

Every figure is the sequencer's own supply at tt, 1.2 V, 27 C, with alternating write and read at 50 MHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Sequencer power
   * - 1
     - Gray count running through all eight phases with CLK50 samplers in phases 0, 3, 4 and 7, routed with the flow's stock clock tree (22 clock buffers)
     - 223 uW routed (74.0 uW on the Yosys netlist)
   * - 2
     - count stopping in phase 4, clocked through a sg13g2_lgcp_1
     - 61.7 uW on the Yosys netlist (the outputs were not checked in that run)
   * - 3
     - count stopping in phase 4, clocked by CLK400 through an AND gated at the CLK400 fall, alignment sampled once an edge, routed with no clock tree
     - 72.5 uW routed (65.8 uW on the Yosys netlist); 76.6 uW routed once the enable of run took its consensus term
   * - 4
     - CE and WE held by two latches closed at the CLK50 rise in place of the active, write and aligned flops; phase 0 ended by done at the CLK400 fall in phase 1, so the count reaches the outputs through two gates and the phase 0 decode shrinks to one gate; 39 cells in place of 49
     - 67.9 uW routed with every cell at its smallest size; 70.0 uW routed with the count flops and three output drivers at the _2 size, which the power bench printed at tt

The routed figure of attempt 1 is the review's, and its Yosys figure a run of the sequencer alone with the same loads as attempts 2 and 3; the routed figures of attempts 3 and 4 are the power bench's (the 67.9 uW of attempt 4 the same sequencer-alone run as attempt 2).
In attempt 3 the two count flops take 17 uW for their four clock edges an access, the run flop and its gates 12 uW, the done flop and its gate 5 uW, the alignment sample and its delay cell 7 uW, and about 30 other gates 20 uW.
A flop of this library costs about 40 fJ a clock edge with its output load, so the count alone, which must see four CLK400 edges an access, needs 17 uW.
Keeping the count running for the CLK50 checks costs 8 uW more on the Yosys netlist (74.0 against 65.8 uW), far less than the 33 uW recorded before the clock gating was counted.
In attempt 4, measured cell by cell in the sequencer-alone run, the count flops and their clock gate take 23 uW, the run flop and its five gates 12 uW, the alignment sample and its delay cell 7 uW, done, its gate and its reset gate 6.5 uW, the two latches 2.8 uW and the output gates 9 uW.
What remains is a clock edge on a flop for each of the count's four steps and for run's two, and the sample's input, which follows CLK400 while its clock is low; removing done, run or the sample would need the count to read CLK400 levels in the output decode, which brings back the long paths and runts that attempts 1 to 3 removed.
The 45 uW share stays pending with these four attempts.

Window end too close at ss
--------------------------

In the clean-clone CI of commit c8d04bd the deselect bench at ss, 1.0 V, -40 C lost the write of its 0.8 ns group: the bench's CLK50 buffer carries more load than CLK400's, so the lag at the pins was 0.85 ns, and the alignment sample (0.38 ns behind CLK50 at ss) fell after the CLK400 fall.
The access bench at the same corner and lag accepted the edge, so the end of the window was within tens of picoseconds of the sample.
The stated window now ends at 0.7 ns, which still covers a divide-by-8 flip-flop and its buffer, and the access and deselect benches judge that lag; the deselect bench at ss then read 0 pulses and 0 wrong words.

March raced on the alignment sample
-----------------------------------

The same CI run read 2 wrong bits in the march at tt. The march runs the sequencer RTL through d_cosim, whose digital CLK400 and CLK50 rise in the same step, and with the kit cells at zero delay the sample of CLK400 taken at the CLK50 edge raced.
The d_cosim wrapper now lags CLK50 by 50 ps, as a divided clock would.

CE rising while CLK50 was high started an access
------------------------------------------------

The model's chip-level test showed that the sequencer started an access when CE rose while CLK50 was still high after a CE-low edge: start and the phase 0 opening took the live CE with aligned, so phase 0 opened as soon as CE rose, and the count ran from the next CLK400 fall.
The RTL bench, given CE and WE rising 10.2 ns after a CE-low edge with CLK50 high for 15 ns, read PRE_B, WLEN and WEN high from CE's rise to the next CLK400 rise, and the chip-level test's write in the same case took.
With a CLK50 that stays high exactly 10 ns, the same race sits at the end of the hold, where a divider's duty-cycle error would put it.
CE (with the last sample) and WE are now held by latches that are open while CLK50 is low and closed by its rise, so phase 0 opens on CLK50 alone, from values settled before the edge, and an input that moves after the edge moves nothing.
tests/sequencer_tb.sv and tests/chiptest.sv carry the case (CLK50 high for 15 ns and 12.5 ns, CE and WE rising 10.2 ns after the edge); the earlier RTL fails both.

Model read the reset from the outputs
-------------------------------------

The model took a reset held from time 0 (no falling edge for the flops in simulation) from unknown sequencer outputs.
With the latches, which the kit's models reset on the level, the outputs were known under such a reset while the count, run and sample flops were not, so the model gave no warning and every access after it read X.
The model now reads the sample, run and count flops themselves; done is cleared again by every CLK50 fall and needs no edge.

Output budget at the slow Liberty
---------------------------------

The output budget is 0.7 ns from the CLK400 edge that moves an output to that output, slow Liberty (1.08 V, 125 C) with 5% derate, 17 fF load.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Worst slack
   * - 1
     - the sequencer of commit e322d81: PRE_B, WLEN and WEN leave the count through the phase 0 opening term (up to five gates), SAE through two gates behind a fanout buffer
     - -0.785 ns
   * - 2
     - phase 0 ended by done in phase 1 and no count bit in the opening term, so every count path is two gates; count flops and drivers at the smallest size
     - -0.333 ns
   * - 3
     - as 2, with the count flops (sg13g2_dfrbpq_2), the count clock gate (sg13g2_and2_2) and the WLEN and WEN drivers at the _2 size
     - -0.212 ns (WEN and WLEN at the end of a write; SAE -0.13 ns)

Of the 0.7 ns, the count's clock gate takes 0.17 ns and the flop's clock-to-output 0.37 ns at the slow Liberty, so two gates into 17 fF would have to switch in 0.16 ns.
The read on transistors, which the budget serves, is 4.13 ns at ss, 1.0 V, -40 C on the netlist of attempt 3, within read_access_margin's 4.5 ns; the budget row stays pending with these three attempts.

Replica cut against the wordline driver
---------------------------------------

The first replica cut pulled each row down through an NMOS on STOP while the row's 5 um P2 stayed on, with its supply only cut by a series PMOS that turned off late in STOP's rise.
P2 won, the row fell 215 ps after STOP, and the split at SAE was still 1090 mV at tt (access bench, tt, on the working tree).
STOP now cuts the drivers' supply and grounds it in the same stage, so the selected row empties through its own P2 and through an NMOS on its select line into that grounded node.

Trip gate with a PMOS stack
---------------------------

A NOR2 of the dummy bitline and WEN, as the trip gate, switched only once the dummy bitline was near 0.4 V and drove STOP slowly, so 110 to 210 ps passed from the dummy bitline's half swing to STOP's.
The trip is now a skewed inverter (3 um PMOS against 0.3 um NMOS), WEN holds its output low in a write, and two inverters drive STOP.

Drivers' supply drained after a write
-------------------------------------

While the replica row rose in writes too, the dummy bitline was still low when WEN fell at the end of the write, so STOP rose for about 0.5 ns.
It grounded the drivers' supply, which then refilled from the decoder's idle header, and the next read's row rose 110 ps late.
The replica row now runs in reads only (its predecoder takes READ, the inverse of WEN), and the cut PMOS sits on VDD.

Split over 400 mV with a fast read row
--------------------------------------

With a 5 um P2 and 8 replica cells, the loop from the row's rise to its cut took about 250 ps at tt, in which the bitline fell 2.4 mV a ps, and the split at SAE read 500 to 540 mV at tt, ss and ff (access bench, one temperature each).
The replica now holds 16 cells, and a row rises in a read through a 2.5 um P2 alone, so the cut comes while the row is between 0.6 and 0.8 V and the cell draws less.
A second PMOS (P2W, 2.5 um) on a supply switched on by WEN joins P2 in a write. With P2 at 2.5 um in every access, a write's charge rose by 0.8 pC, because the row write assist's window is timed from the row's rise, and active power read 383 uW.

Replica row behind the read row
-------------------------------

Once the read row rose through a 2 um P2 alone, the replica row, a copy of it, rose 80 ps behind the selected row at ss, and the split at SAE read 400 to 480 mV at tt, ss and ff.
The replica row's driver now has both of its P2 devices on, as a row has in a write, so it leads the read row.
This spread the split over the corners, from about 185 mV at ss to about 395 mV at ff, 125 C, because the two rows' speeds differ most where PMOS is slow. With P2 at 2.5 um and every stage from the trip to the cut sized for speed, it reads 206 to 381 mV over the five corners at both temperatures (access bench, one run each on the working tree).

Cut crowbar at STOP's fall
--------------------------

After the replica, the decoder's charge in a read was 1.26 pC against 0.54 before, because STOP fell slowly behind the dummy bitline's restore and held the cut PMOS and the device that grounds the drivers' supply on together.
STOP's falling edge is now driven as hard as its rise, and the read's decoder charge is 0.98 pC; the rest is the replica row and the refill of the drivers' supply.

Cell sizing search found no cheaper cell
----------------------------------------

``make cellsearch`` tried 16 sizings of the holders, P2, N2 and the access devices on the schematic cell (doc/cellsearch.rst and cellsearch/table.csv).
No candidate kept every row, and the current cell itself missed row_write at fs, -40 C in 14 of 30 samples on the schematic, while its extracted cell meets it in CI.
Every candidate with 3 um holders left 16 writes slow with nominal devices, and the three cheaper survivors lost the same row in more samples (20 to 28 of 30).
The cell keeps its sizes, and a cheaper one would have to be drawn and judged on its extracted netlist.

Access bench stalled at ff, -40 C
---------------------------------

With the replica in place the access bench stopped at ff, -40 C with "timestep too small" 0.73 ns into the first write at the 0.7 ns lag, as the row rose after the reads before it, under gear with KLU at the default tolerances and under gear without KLU alike.
The cause in the circuit was not found. At reltol 5e-4 the run completes (split 319 to 333 mV, write 0.245 ns), and at reltol 1e-4 with trtol 1 it also completes but takes about three times as long, so the access bench runs at reltol 5e-4.

Row write at fs after the fold
------------------------------

Folding N5 and N6 around their bitline contacts took 1 um off the cell's height and about half of its bitline junction, and the clean-clone run of commit 45b8486 then lost the row write at fs, -40 C in 3 of 30 samples: in samples 17 and 26 no cell of the row flipped within 10 ns, and sample 8 took 2.08 ns, where the unfolded cell had written every sample.
The whole row stalls at once, which points at the shared row rail, as in "Write of 1 stalled under mismatch at fs, -40 C".
Attempts, each on the 30 fs samples with `signoff sim` of the working tree:

- the header window lengthened (0.5 um delay devices in place of 0.4 um): 3 samples still out;
- the write drivers' pull-downs at 8 um in place of 5 um: 2 samples still out.

Neither is kept. The row stays pending with the folded cell, whose cause at the rail is not yet found; undoing the fold, or an access device wide enough that N6 beats P4 in every sample, are the next attempts.

March stalls with the replica
-----------------------------

Since the replica came in, the march has stopped with "timestep too small" at one corner per run: at ss in the clean-clone run of commit 45b8486 (default reltol), and at sf, 0.342 us into the run, in those of commits 8d788dd and b25cefe (reltol 5e-4), so function_corners has no value at that corner. Every other corner read 0 wrong bits. The cause is not found; the node that ngspice names is an address input buffer, as in the access bench's stall at ff, -40 C.

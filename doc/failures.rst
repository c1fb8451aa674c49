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
Not fixed yet. The levers are a shorter wordline pulse or a weaker read path, a counter that stops after phase 4, and a sequencer with fewer clocked bits.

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

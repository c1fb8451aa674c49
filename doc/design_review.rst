Design review
=============

The plan was reviewed before design work. Each finding below gives the failing case, its severity, what was done and what covers it now.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - Access devices on I1 and I2 leave a write of 1 over 0 with all eight holders off.
     - blocks write_time and the function rows
     - N5 from BLB to I1 and N6 from BL to I4, with N5 > P1, N6 > P4, P2 > N2 and P3 > N3.
     - access bench (write_ns); writetrip bench and its row write_trip at sf and fs, -40 and 125 C. Both writes complete, but only once the bitline is within 37 mV of VSS at fs and -40 C, so the write driver's low level has little to spare.
   * - DR-2
     - A 30 fC strike lets disturbed nodes settle at ratio levels, so some cases flip.
     - blocks snu_recovery and dnu_recovery
     - Cell hardened by drive, sized on the bare cell first (P 4 um, N 1.5 um).
     - upset bench at every corner, cold and hot; make qcrit is not written yet
   * - DR-3
     - Ten flip-flops on CLK400 exceed the power budget.
     - blocks active_power
     - Johnson counter and CLK50 sampler only on CLK400, three flip-flops behind one sg13g2_lgcp_1.
     - power bench (active_uw and sequencer_uw)
   * - DR-4
     - The function bench costs 28 to 55 min a corner.
     - blocks the CI time
     - TSTEP and TMAX are set. A four-access run on the transistor sequencer took 235 s at tt, about 34 s a cycle, so the macro bench runs the sequencer RTL through d_cosim with digital clocks, and keeps the usual trtol (see the design failures). The march then took 394 s of analysis at tt. The access, power and standby benches keep the transistor sequencer.
     - the macro bench's rusage line in its run log
   * - DR-5
     - With the checkerboard alone, a decoder fault on A1 reads no error.
     - wrong main-function figure
     - March order in 64 accesses.
     - macro bench (function_tt, function_corners); the planted decoder fault is not written yet
   * - DR-6
     - The 31 real cells misstate the leakage per bit.
     - wrong stretch figure
     - leak_na_per_bit = (periphery + 256 x cell) / 256, with lone cells in both states measured apart.
     - standby bench
   * - DR-7
     - One column loads SAE, PRE_B and WEN with a sixteenth of their load.
     - wrong read_ns
     - The access bench runs the whole macro top level, so all 16 columns load the controls.
     - access bench
   * - DR-8
     - A free-running counter is aligned in one case of eight after reset.
     - blocks the function rows
     - The counter waits in its last and first states for CLK50, and an aligned flag gates phase 0. One idle cycle after reset.
     - tests/sequencer_tb.sv on RTL and gates; every macro deck starts with one idle cycle
   * - DR-9
     - Each registered control takes about 0.7 ns at the slow corner.
     - costs margin
     - PRE_B and SAE are driven by sg13g2_buf_16, WEN by sg13g2_buf_8.
     - access bench (read_ns)
   * - DR-10
     - The write budget spends all 2 ns on the schematic.
     - costs margin
     - Target 1.4 ns on the schematic at sf and ss, 1.0 V, -40 C.
     - access bench (write_ns)

Second review
-------------

A second reading of the plan found four more cases. Each was checked against the design as built by the shortest run that would show it.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - SR-1
     - A free-running counter released at the wrong offset never aligns, so every CLK50 edge clears the flag. An upset counter bit leaves the Johnson sequence for a closed loop of the eight unused states.
     - blocks every access after such a reset or upset
     - The counter already waits in S7 and S0 for the CLK50 sample, so it aligns from any release. Bit 2 now takes count[1] & (count[0] | count[2]), which leaves the Johnson states alone and returns every unused state to them within five steps.
     - tests/sequencer_tb.sv: reset released at 40 offsets across a cycle (RTL and gates), and each unused state forced into the counter (RTL)
   * - SR-2
     - CLK50 stops after a flagged edge, the count reaches phase 0 on its own and raises the wordline for about 2.5 ns, so a word is overwritten.
     - corrupts data
     - Already handled: the counter waits in S0 until a CLK50 sample is high, and phase 0 is gated by CLK50 itself.
     - tests/sequencer_tb.sv, stopped CLK50 and CLK50 stopped high
   * - SR-3
     - No bench runs the sense amplifier with mismatch, so an offset larger than the split passes every row.
     - wrong data in one column of several hundred
     - A fixed-seed mismatch bench of its own, and the row sense_margin in signoff/baolatch.toml.
     - sensemargin bench, 30 samples at ss, -40 and 125 C
   * - SR-4
     - Critical charges recorded outside CI go stale when the cell is resized, while every row still passes.
     - wrong model figure
     - make qcrit is not written yet. The check (strikes just below and above each recorded charge at each corner in CI) is part of its pending entry.
     - signoff/pending (qcrit)

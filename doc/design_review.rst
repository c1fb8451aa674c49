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
     - access bench (write_ns); the DC write-trip run at fs and sf is not written yet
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
     - TSTEP and TMAX are set. A four-access run took 235 s at tt, about 34 s a cycle, so the 64-access bench would take about 38 min. The d_cosim sequencer is not built yet, and the macro bench stays out of CI until it is.
     - the four-access timing run, signoff/pending
   * - DR-5
     - With the checkerboard alone, a decoder fault on A1 reads no error.
     - wrong main-function figure
     - March order in 64 accesses.
     - macro bench (not in CI yet); the planted decoder fault is not written yet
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

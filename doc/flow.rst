Sequencer flow
==============

The sequencer RTL is taken through the stock OpenROAD flow scripts for sg13g2_stdcell (platform ihp-sg13g2) by ``flow/run.py``.
The flow synthesises ``rtl/sequencer.sv`` with its own Yosys script (slang front end).
Its routed netlist (``6_final.v``), with the wire capacitance of ``6_final.spef``, is the sequencer of every transistor bench.
The Yosys netlist of ``synth/sequencer.tcl`` is kept for the zero-delay gate benches and the reset test only.

Build and check
---------------

``make build/sequencer/sequencer.spice`` runs the flow into ``build/flow`` (``flow/run.py --only build``) and converts the routed netlist with ``scripts/verilog_to_spice.py --spef``.
Every net gets one kit wire load ``cparasitic`` to VSS, with the total of its ``*D_NET`` line.
OpenROAD writes the SPEF with ``PIN_CAP NONE``, so that total is the net's wire capacitance alone (ground and coupling), and the pin loads come from the cells' own transistor netlists.
The converter stops on a SPEF that does not say ``PIN_CAP NONE``, on a net without a ``*D_NET``, and on a ``*D_NET`` whose capacitors do not add up to its total.
The clock tree's dummy loads leave their outputs open, and each such output gets a net of its own.

``make flow`` and the sign-off bench ``flow`` only judge the finished run, with ``python3 flow/run.py --out build/flow --only check``.
The run records a digest of its inputs (``build/flow/inputs.txt``), and the check fails if any of them has changed since, or if the run, a report or a figure is missing.
The check writes its reports, SDF files and logs into ``build/flow/check``, which it empties first, and leaves the run itself alone.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - CORNERS
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) sg13g2_stdcell Liberty
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.05 ns each
   * - derate
     - 0.95 early and 1.05 late on every delay, set in the SDC
   * - die and core
     - 58 um square die, 36 um square core
   * - power grid
     - ``flow/pdn.tcl``: Metal1 rails to a 3 um TopMetal1 and TopMetal2 ring, since the platform's TopMetal straps need a core of more than 40 um
   * - tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, routing layer adjustment 0.3
   * - clock tree
     - ``CTS_ARGS = -clk_nets done_clock``, see below
   * - hand-placed cells
     - ``flow/preserve.tcl`` after synthesis, see below
   * - DONT_BUFFER_PORTS
     - 1, so the output gates drive the ports
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2 only, because decap cells break the router's DRC

Clock tree
~~~~~~~~~~

The hand-placed gates are the clock tree of the sequencer, and each of them drives one to three registers.
TritonCTS skips a clock net with a single sink (CTS-0041), so we name ``done_clock`` as its only root and it adds no buffer.
The stock settings built 22 clock buffers for seven registers, and a tree with sink clustering still built 9.

Hand-placed cells
~~~~~~~~~~~~~~~~~

``flow/preserve.tcl`` reads the kit cells that the RTL instantiates and marks them and the nets they drive dont_touch, so the resizer neither resizes nor removes them and puts no buffer between two of them or before a port.
They are connected to the supplies there, because the power grid's global connection skips dont_touch cells.
Two more steps keep the resizer away from them:

- A net that feeds hand-placed cells and has more than 8 loads (the kit's fanout limit) keeps those loads on its driver and the others move behind a dont_touch buffer. No net of the present RTL needs it (``count[0]`` did before its flop was placed by hand). The resizer stops with RSZ-3006 when it tries to buffer a net with a dont_touch load.
- Inverters in front of register clocks are dont_touch, because the clock tree step clones them next to each load, which took CLK50 to 9 loads.

The check fails if a hand-placed cell is missing or has another cell type in ``6_final.v``.

Constraints
-----------

``flow/sequencer.sdc`` follows the sequencer's structure.

.. list-table::
   :header-rows: 1

   * - Item
     - Constraint
   * - CLK400
     - 2.5 ns, rising at 0
   * - CLK50
     - 20 ns, high for 10 ns, lagging CLK400 by 0 to 0.8 ns, given as 0.8 ns setup uncertainty from CLK50 to CLK400 and 0.8 ns hold uncertainty from CLK400 to CLK50
   * - CE, WE
     - arrive 1.0 ns before the CLK50 rise (max 19 ns) and change 10 ns after it (min 10 ns)
   * - CE, WE to CLK400 logic and outputs
     - setup nine CLK400 periods and hold eight, since they act only from the CLK50 rise and must settle within phase 0
   * - latches ``go_latch`` and ``write_latch``
     - open while CLK50 is low; CE and WE reach them in that time and borrow it, so their setup slack is taken against the closing CLK50 rise (``flow/timing.tcl``); no path from them to an output is timed, since they move only while CLK50 is low, when every output term they feed is gated by CLK50 or by a count bit back at 0
   * - PRE_B, WLEN, SAE, WEN
     - settle within the phase in which they change (0 ns output delay on CLK400), 17 fF load, no hold check
   * - CLK400 sample
     - the register behind ``sample_delay`` takes CLK400 as data. The CLK400 rise has a launch multiplier of 0, so it must reach D before the sample at zero lag. The default hold of the CLK400 fall, with the 0.8 ns hold uncertainty, puts the fall after the sample at full lag
   * - ``run_gate``
     - the arc from the enable B to the output is cut, because CLK50 and ``run`` itself reach the enable, and ``run`` is then clocked by the CLK400 fall alone
   * - reset of ``done``
     - released by the CLK50 rise and checked against the CLK400 fall in phase 1 (setup two periods, hold one), the only fall that clocks ``done``
   * - ``done`` to outputs
     - false path, since ``done`` rises in phase 1, when the count's terms already hold every output that phase 0 holds, and falls with CLK50, which gates every term that ``opening`` drives
   * - RST_N
     - false path, because reset is released at any time and followed by one idle CLK50 cycle
   * - clock gates
     - setup and hold of ``run`` at ``count_gate`` and of the count at ``done_gate``, inferred by OpenSTA once gated clock checks are enabled

OpenSTA takes the hold of a count bit at ``done_gate`` against the CLK400 rise one period before the rise that launched it, which adds 2.5 ns.
``flow/timing.tcl`` takes that period back, so the hold is measured against the launching rise itself.
``build/flow/check/clock_gate_slow.rpt`` and ``clock_gate_fast.rpt`` list both figures for every gate check.

The enable of ``run_gate`` is not timed.
``run_change_n`` depends on ``run``, whose clock comes out of ``run_gate``, and OpenSTA breaks that loop inside the decode gates, whatever the SDC cuts.
The gate-level case and the transistor benches cover it.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - flow.violations
     - routing DRC markers, antenna nets from the router's last check, markers of the kit's KLayout deck on the final GDS, and max slew, capacitance and fanout violations in the flow's final report
   * - flow.slow_slack_ns, flow.fast_slack_ns
     - worst setup or hold slack at that corner with the derate, from the routed database and its SPEF, clock gate checks included; a latch that borrows is taken against its closing edge, since OpenSTA gives it 0
   * - flow.gate_hold_slow_ns, flow.gate_hold_fast_ns
     - worst hold slack of the enables at the clock gates
   * - flow.output_budget_slow_ns, flow.output_budget_fast_ns
     - worst slack against 0.7 ns from the edge that moves an output (CLK400 for the count, CLK50 for phase 0, without the CLK50 lag) to that output, 17 fF load
   * - flow.clock_buffers
     - buffers and dummy loads that the clock tree step added
   * - flow.added_buffers
     - every buffer and delay cell in the routed netlist that the RTL does not place
   * - flow.count_to_output_cells
     - cells on the shortest path from a count register to SAE or to WLEN, whichever is more
   * - flow.gate_level_errors
     - phase checks of the gate-level case that read a wrong output level
   * - flow.runt_glitches
     - output edges in the gate-level case beyond those the phase levels need, in pairs
   * - flow.deselect_edges
     - edges on PRE_B, WLEN, SAE and WEN during the CE-low cycles of the gate-level case

Gate-level case
~~~~~~~~~~~~~~~

``flow/late_clk50_tb.sv`` runs ``6_final.v`` in Icarus with the kit's cell models and the SDF that OpenROAD writes for each corner.
It runs at both ends of the CLK50 lag (0 and 0.8 ns), so four runs in all, and every figure is their sum.
After the first edge following reset, which opens nothing, it makes a read and a write, a CE-low cycle with WE high, a read, another CE-low cycle with WE high, a write, a read and an idle cycle.
CE and WE change 1.0 ns before the CLK400 rise that the CLK50 edge lags and are inverted at the CLK50 fall.
Outputs are checked 2.0 ns after every CLK400 rise against ``tests/phase_table.svh``, with phases counted from that CLK400 rise.
A CE-low cycle runs from its input change to the next one.

Results
-------

The run of the routed sequencer on the RTL in the tree (``python3 flow/run.py --out build/flow --only check`` after ``make build/sequencer/sequencer.spice``) holds 39 cells, no clock tree buffer and no added buffer.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup or hold slack
     - 0.097 ns (setup of the CLK400 rise at the sample)
     - 0.049 ns (setup of the CLK400 rise at the sample)
   * - hold at the clock gates
     - 0.395 ns
     - 0.166 ns
   * - output budget
     - -0.212 ns
     - 0.319 ns

Violations were 0, the gate-level case read no wrong level and no runt, and no CE-low cycle moved an output, at both corners and both lags.

The output budget at the slow corner is set by the count's own paths, each through two gates: WEN and WLEN at the end of a write (0.91 ns from the CLK400 edge), then PRE_B and SAE.
Of the 0.7 ns, the clock gate takes 0.17 ns and the count flop's clock-to-output 0.37 ns, which leaves 0.16 ns for two gates into 17 fF.
The phase 0 paths from CLK50 meet it.
Three versions were tried (design failures, "Output budget at the slow Liberty"), and the row stays pending.

An earlier netlist, in which the enable of ``run`` had no consensus term, read 11 wrong levels in each of the four runs: the count never left 00.
At the CLK400 fall in phase 0, ``run`` rises and the term ``start & ~run`` of ``run_change`` falls one inverter before ``run & waiting`` rises.
``run_change_n`` pulsed high for 0.13 ns at the slow corner, ``run_gate`` passed a second rising edge, and ``run`` toggled back.
``run_change`` is now built from kit NAND gates with the consensus term ``start & waiting``, which Yosys would remove from RTL.

Left out
--------

- The flow's ``make lvs`` is not run, because it fails as installed.
- The flow's KLayout deck (sg13g2_minimal) runs with its density rules off, because they apply to a whole chip.
- The slow Liberty is 1.08 V at 125 C, so the slack does not cover 1.0 V or -40 C. The transistor benches with the routed netlist cover them.
- Recovery and removal of RST_N are not timed (false path above).
- The SDF carries no derate, and the gate-level case runs on the late delay of each early and late pair. Icarus applies none of the SDF's timing checks, which the flow's own timing covers.
- Icarus applies SDF path delays inertially, so a runt narrower than the delay of the gate it enters is swallowed in the gate-level case. The count is therefore a lower bound for silicon, where such a pulse leaves a partial swing.
- A CLK50 edge outside the 0 to 0.8 ns window (late, early or stopped) is not in the gate-level case yet.
- The IR drop analysis that the final report runs is not judged.

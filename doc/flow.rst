Sequencer flow
==============

The sequencer RTL is taken through the kit's stock OpenROAD flow scripts for sg13g2_stdcell (platform ihp-sg13g2) by ``flow/run.py``.
The flow synthesises ``rtl/sequencer.sv`` with its own Yosys script (slang front end), so its netlist is not the one that ``synth/sequencer.tcl`` writes for the transistor benches.
The hand-placed NOR clock gates and output gates keep their instance names through the flow, and the resizer may still size or buffer them.
Everything the flow writes lands in ``build/flow``. The stock make file is called from there with ``WORK_HOME`` under it, one core, and the design settings in ``flow/config.mk``.

We run the flow with ``make flow``, and sign-off runs the same script as the command bench ``flow``.

Settings
--------

The flow repairs against both stock corners at once, and every timing figure is then read again with one corner loaded at a time.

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
     - 100 um square die, 65 um square core inside the platform's power ring, since the stock grid needs the width
   * - tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, routing layer adjustment 0.3
   * - clock tree
     - CTS_CLUSTER_SIZE 8 (Liberty's fanout limit), CTS_BUF_DISTANCE 100 um
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2 only, because decap cells break the router's DRC

Constraints
-----------

``flow/sequencer.sdc`` follows the sequencer's structure rather than a generic port budget.

.. list-table::
   :header-rows: 1

   * - Item
     - Constraint
   * - CLK400
     - 2.5 ns, rising at 0
   * - CLK50
     - 20 ns, high for 10 ns, rising edges aligned with CLK400's
   * - samplers
     - clocked by CLK400 through the NOR gates ``late_gate`` and ``edge_gate``, so they capture at its fall, with no generated clock
   * - CE, WE
     - arrive 1.0 ns before the CLK50 rise (max 19 ns) and change 10 ns after it (min 10 ns)
   * - PRE_B, WLEN, SAE, WEN
     - settle within the phase in which they change (0 ns output delay on CLK400), 17 fF load, no hold check
   * - samplers to outputs
     - two CLK400 periods, since a new sample moves an output only with the next count change
   * - CE, WE to outputs
     - nine CLK400 periods, since they move an output only once CLK50 rises, 1.0 ns after they arrive
   * - RST_N
     - false path, because reset is released at any time and followed by one idle CLK50 cycle
   * - clock gates
     - setup and hold of the count bits at both NOR gates, inferred by OpenSTA once gated clock checks are enabled

CLK50 is also data at both samplers and at the phase 0 output gates, where it is timed from its own edges.
The half-period paths (CLK50 to a sampler, a sampler to the count) are timed as they are, with no exception.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - flow.violations
     - routing DRC markers after detailed routing, antenna nets from the router's last check, markers of the kit's KLayout deck on the final GDS, and max slew, capacitance and fanout violations in the flow's final report
   * - flow.slow_slack_ns, flow.fast_slack_ns
     - worst setup or hold slack at that corner with the derate, from the routed database and its extracted SPEF, clock gate checks included
   * - flow.gate_hold_slow_ns, flow.gate_hold_fast_ns
     - worst hold slack of the count bits at the two NOR clock gates
   * - flow.output_budget_slow_ns, flow.output_budget_fast_ns
     - worst slack against a 0.7 ns share of the read path from the edge that moves an output, printed and not judged
   * - flow.runt_glitches
     - output runts in the late CLK50 case, summed over the slow and fast delays
   * - flow.gate_level_errors
     - phase checks of the same case that read a wrong output level

A missing or unparsed report, an unconstrained endpoint, an SDF line that Icarus does not annotate, or a tool that exits with an error stops the bench with a non-zero exit.

Results
-------

One run of ``flow/run.py`` (71 s on one core) on the sequencer with the opening hold gated by aligned gave the figures below.
The routed block holds 74 cells in 927 um2, 27 of them sg13g2_buf_2 that the clock tree added, because it balances the NOR-gated sampler clocks against the count and CLK50 registers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup or hold slack
     - 0.163 ns (a sampler to the count, half a period)
     - 0.143 ns (hold at a clock gate)
   * - hold of the count at the clock gates
     - 0.336 ns
     - 0.143 ns
   * - output 0.7 ns budget (not judged)
     - -1.020 ns
     - -0.016 ns
   * - late CLK50 runts
     - 0
     - 0

Violations were 0 (routing DRC, antenna nets, KLayout DRC, max slew, capacitance and fanout), and the late CLK50 case read no wrong level at any phase check.

Hold at the clock gates
-----------------------

Each NOR passes CLK400 while CLK400 is low, so a count bit must not move before the CLK400 rise that launched it has reached the gate's A input.
OpenSTA infers this check once gated clock checks are enabled, but it measures the hold from the CLK400 rise one period before the launching rise, which adds 2.5 ns to the slack.
``flow/timing.tcl`` therefore takes the hold at the gates as the count path's own delay less the clock's arrival at the A input, from the same min path, and folds it into the corner's worst hold.
``build/flow/clock_gate_slow.rpt`` and ``clock_gate_fast.rpt`` hold the flow's paths and end with the corrected figure.
The fast corner is the tighter one, at 0.143 ns.

Late CLK50
----------

``flow/late_clk50_tb.sv`` runs the routed netlist (``6_final.v``) in Icarus with the kit's cell models and the SDF that OpenROAD writes for each corner.
After aligned reads and writes, CLK50 arrives one CLK400 period late, once after a read and once after a write, and each late cycle is followed by accesses.
Outputs are checked 2.0 ns after every CLK400 rise, and every output edge is counted. An output that makes more edges than the expected phase levels need has a runt.

Before the fix below, the case showed a runt on PRE_B after the read and on PRE_B and WEN after the write, 0.28 to 0.30 ns wide at the slow corner and 0.13 to 0.14 ns at the fast one.
The count has waited one period in 00, so ``count_1_n`` is already high, and ``active`` still holds the access before.
``opening`` is then high through ``active & count_1_n`` when CLK50 rises, so CLK50 passes to the phase 0 gates until the CLK50 register clears ``active``.
The wordline path meets the same overlap one gate earlier, at the gate that makes ``opened``, and Icarus swallows it there because it is narrower than that gate's delay.
The zero-delay benches cannot see it, because the pulse has no width there and every check falls 0.5 ns after a CLK400 rise.
The hold term of ``opening`` now takes ``aligned`` too, which the waiting phase 0 has already cleared, and the case shows no runt at either corner.

Left out
--------

- The flow's ``make lvs`` is not run, because it fails as installed.
- The flow's KLayout deck (sg13g2_minimal) runs with its density rules off, because they apply to a whole chip.
- The 0.7 ns output budget is printed and not judged. The outputs are constrained to settle within their phase, which is what the phase table needs, and the read path is judged on transistors by the access bench.
- The stock slow Liberty is 1.08 V at 125 C, so the slack does not cover 1.0 V or -40 C at the slow corner. The transistor benches with the synthesised sequencer cover them.
- Recovery and removal of RST_N are not timed (false path above).
- The SDF carries no derate, and the gate-level case runs on the late delay of each early and late pair. Icarus applies none of the SDF's timing checks, which the flow's own timing covers.
- Icarus applies SDF path delays inertially, so a runt narrower than the delay of the gate it enters is swallowed in the gate-level case. The count is therefore a lower bound for silicon, where such a pulse leaves a partial swing.
- The IR drop analysis that the final report runs is not judged.

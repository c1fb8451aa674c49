SEQUENCER_KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQUENCER_KIT_MODELS = $(SEQUENCER_KIT_VERILOG)/sg13g2_stdcell.v $(SEQUENCER_KIT_VERILOG)/sg13g2_udp.v
SEQUENCER_PORTS = CLK400 CLK50 RST_N CE WE PRE_B WLEN SAE WEN VDD VSS

build/sequencer/sequencer.v: rtl/sequencer.sv synth/sequencer.tcl
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/yosys.log -c synth/sequencer.tcl

# The transistor benches run the routed netlist of the flow with its extracted wire loads.
# The Yosys netlist serves the gate-level benches and the reset test only.
SEQUENCER_ROUTED = build/flow/work/results/ihp-sg13g2/sequencer/base/6_final.v

build/sequencer/sequencer.spice: $(SEQUENCER_ROUTED) $(SEQUENCER_ROUTED:.v=.spef) scripts/verilog_to_spice.py
	mkdir -p build/sequencer
	python3 scripts/verilog_to_spice.py $(SEQUENCER_ROUTED) $@ --spef $(SEQUENCER_ROUTED:.v=.spef) \
		--ports "$(SEQUENCER_PORTS)"

build/sequencer/sequencer_tb.vvp: tests/sequencer_tb.sv tests/phase_table.svh rtl/sequencer.sv
	$(call icarus,-g2012 -gno-specify -Itests tests/sequencer_tb.sv rtl/sequencer.sv $(SEQUENCER_KIT_MODELS))

# Same bench on the synthesised gates, with the kit's zero-delay models.
build/sequencer/sequencer_gates_tb.vvp: tests/sequencer_tb.sv tests/phase_table.svh build/sequencer/sequencer.v
	$(call icarus,-g2012 -gno-specify -Itests -DGATES tests/sequencer_tb.sv build/sequencer/sequencer.v \
		$(SEQUENCER_KIT_MODELS))

# RTL for d_cosim in the macro bench.
build/sequencer/sequencer_cosim.vvp: benches/sequencer_cosim.sv rtl/sequencer.sv
	$(call icarus,-g2012 -gno-specify -s sequencer_cosim benches/sequencer_cosim.sv rtl/sequencer.sv \
		$(SEQUENCER_KIT_MODELS))

.PHONY: sequencer-test
sequencer-test: build/sequencer/sequencer_tb.vvp build/sequencer/sequencer_gates_tb.vvp
	vvp -n build/sequencer/sequencer_tb.vvp
	vvp -n build/sequencer/sequencer_gates_tb.vvp
	python3 -m pytest -q tests/test_verilog_to_spice.py

SEQUENCER_KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQUENCER_KIT_MODELS = $(SEQUENCER_KIT_VERILOG)/sg13g2_stdcell.v $(SEQUENCER_KIT_VERILOG)/sg13g2_udp.v
SEQUENCER_PORTS = CLK400 CLK50 RST_N CE WE PRE_B WLEN SAE WEN VDD VSS

build/sequencer/sequencer.v: rtl/sequencer.sv synth/sequencer.tcl
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/yosys.log -c synth/sequencer.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer.v scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py $< $@ --ports "$(SEQUENCER_PORTS)"

build/sequencer/sequencer_tb.vvp: tests/sequencer_tb.sv tests/phase_table.svh rtl/sequencer.sv
	mkdir -p build/sequencer
	iverilog -g2012 -gno-specify -Itests -o $@ tests/sequencer_tb.sv rtl/sequencer.sv \
		$(SEQUENCER_KIT_MODELS)

# Same bench on the synthesised gates, with the kit's zero-delay models.
build/sequencer/sequencer_gates_tb.vvp: tests/sequencer_tb.sv tests/phase_table.svh build/sequencer/sequencer.v
	iverilog -g2012 -gno-specify -Itests -DGATES -o $@ tests/sequencer_tb.sv build/sequencer/sequencer.v \
		$(SEQUENCER_KIT_MODELS)

# RTL for d_cosim in the macro bench.
build/sequencer/sequencer_cosim.vvp: benches/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p build/sequencer
	iverilog -g2012 -gno-specify -s sequencer_cosim -o $@ benches/sequencer_cosim.sv rtl/sequencer.sv \
		$(SEQUENCER_KIT_MODELS)

.PHONY: sequencer-test
sequencer-test: build/sequencer/sequencer_tb.vvp build/sequencer/sequencer_gates_tb.vvp
	vvp -n build/sequencer/sequencer_tb.vvp
	vvp -n build/sequencer/sequencer_gates_tb.vvp
	python3 -m pytest -q tests/test_verilog_to_spice.py

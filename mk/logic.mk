LOGIC_KIT_MODELS = $(SEQUENCER_KIT_VERILOG)/sg13g2_stdcell.v $(SEQUENCER_KIT_VERILOG)/sg13g2_udp.v

build/logic/resettest_rtl.vvp: tests/resettest.sv rtl/sequencer.sv
	mkdir -p build/logic
	iverilog -g2012 -gno-specify -o $@ tests/resettest.sv rtl/sequencer.sv $(LOGIC_KIT_MODELS)

build/logic/resettest_gates.vvp: tests/resettest.sv build/sequencer/sequencer.v
	mkdir -p build/logic
	iverilog -g2012 -gno-specify -o $@ tests/resettest.sv build/sequencer/sequencer.v $(LOGIC_KIT_MODELS)

# Both builds must pass; the figure counts the outputs unknown in either.
.PHONY: resettest
resettest: build/logic/resettest_rtl.vvp build/logic/resettest_gates.vvp
	@vvp -n build/logic/resettest_rtl.vvp > build/logic/resettest_rtl.log
	@vvp -n build/logic/resettest_gates.vvp > build/logic/resettest_gates.log
	@sed 's/^unknown_outputs = /rtl_unknown_outputs = /' build/logic/resettest_rtl.log
	@sed 's/^unknown_outputs = /gates_unknown_outputs = /' build/logic/resettest_gates.log
	@awk '/^unknown_outputs = / {found++; total += $$3} END {if (found != 2) exit 1; print "unknown_outputs = " total}' \
		build/logic/resettest_rtl.log build/logic/resettest_gates.log

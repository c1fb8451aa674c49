build/logic/resettest_rtl.vvp: tests/resettest.sv rtl/sequencer.sv
	mkdir -p build/logic
	iverilog -g2012 -gno-specify -o $@ tests/resettest.sv rtl/sequencer.sv $(SEQUENCER_KIT_MODELS)

build/logic/resettest_gates.vvp: tests/resettest.sv build/sequencer/sequencer.v
	mkdir -p build/logic
	iverilog -g2012 -gno-specify -o $@ tests/resettest.sv build/sequencer/sequencer.v $(SEQUENCER_KIT_MODELS)

# Both builds must pass; the figure counts the outputs unknown in either.
.PHONY: resettest
resettest: build/logic/resettest_rtl.vvp build/logic/resettest_gates.vvp
	@vvp -n build/logic/resettest_rtl.vvp > build/logic/resettest_rtl.log
	@vvp -n build/logic/resettest_gates.vvp > build/logic/resettest_gates.log
	@sed 's/^unknown_outputs = /rtl_unknown_outputs = /' build/logic/resettest_rtl.log
	@sed 's/^unknown_outputs = /gates_unknown_outputs = /' build/logic/resettest_gates.log
	@awk '/^unknown_outputs = / {found++; total += $$3} END {if (found != 2) exit 1; print "unknown_outputs = " total}' \
		build/logic/resettest_rtl.log build/logic/resettest_gates.log

build/logic/seqbench.vvp: tests/seqbench.sv tests/phase_table.svh rtl/baolatch_model.sv rtl/sequencer.sv
	mkdir -p build/logic
	iverilog -g2012 -gno-specify -Itests -o $@ tests/seqbench.sv rtl/baolatch_model.sv rtl/sequencer.sv $(SEQUENCER_KIT_MODELS)

# An error the model reports is a failure too.
.PHONY: seqbench
seqbench: build/logic/seqbench.vvp
	@vvp -n build/logic/seqbench.vvp +corner=tt +qcrit=tests/cases/seqbench_qcrit.csv > build/logic/seqbench.log
	@grep -v '^failures = ' build/logic/seqbench.log
	@awk '/^failures = / {found++; bench = $$3} /ERROR/ {model++} END {if (found != 1) exit 1; print "model_errors = " model + 0; print "failures = " bench + model}' \
		build/logic/seqbench.log

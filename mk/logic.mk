build/logic/resettest_rtl.vvp: tests/resettest.sv rtl/sequencer.sv
	$(call icarus,-g2012 -gno-specify tests/resettest.sv rtl/sequencer.sv $(SEQUENCER_KIT_MODELS))

build/logic/resettest_gates.vvp: tests/resettest.sv build/sequencer/sequencer.v
	$(call icarus,-g2012 -gno-specify tests/resettest.sv build/sequencer/sequencer.v $(SEQUENCER_KIT_MODELS))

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
	$(call icarus,-g2012 -gno-specify -Itests tests/seqbench.sv rtl/baolatch_model.sv rtl/sequencer.sv $(SEQUENCER_KIT_MODELS))

build/logic/chiptest.vvp: tests/chiptest.sv rtl/baolatch_model.sv rtl/sequencer.sv
	$(call icarus,-g2012 -gno-specify tests/chiptest.sv rtl/baolatch_model.sv rtl/sequencer.sv $(SEQUENCER_KIT_MODELS))

# The chip test runs timed, then once for each bad timing file. Every run prints the model errors
# and warnings that it provoked, and each message more or fewer in its log is a failure.
SEQBENCH_LOGS = build/logic/seqbench.log build/logic/chiptest.log build/logic/chiptest_corner_mismatch.log \
	build/logic/chiptest_corner_missing.log

.PHONY: seqbench
seqbench: build/logic/seqbench.vvp build/logic/chiptest.vvp
	@vvp -n build/logic/seqbench.vvp +corner=tt +qcrit=tests/cases/seqbench_qcrit.csv > build/logic/seqbench.log
	@vvp -n build/logic/chiptest.vvp +timing=tests/cases/chiptest_timing_tt.txt +corner=tt > build/logic/chiptest.log
	@vvp -n build/logic/chiptest.vvp +case=corner_mismatch +timing=tests/cases/chiptest_timing_tt.txt +corner=ss \
		> build/logic/chiptest_corner_mismatch.log
	@vvp -n build/logic/chiptest.vvp +case=corner_missing +timing=tests/cases/chiptest_timing_nocorner.txt \
		> build/logic/chiptest_corner_missing.log
	@grep -h '^FAIL' $(SEQBENCH_LOGS) || true
	@awk -v runs=$(words $(SEQBENCH_LOGS)) ' \
		/^failures = / {found++; bench += $$3} \
		/^seqbench_checks = / {seqbench_checks += $$3} \
		/^chip_checks = / {chip_checks += $$3} \
		/^expected_errors = / {want_errors[FILENAME] = $$3; expected_errors += $$3} \
		/^expected_warnings = / {want_warnings[FILENAME] = $$3; expected_warnings += $$3} \
		/^ERROR: / {errors[FILENAME]++; model_errors++} \
		/^WARNING: / {warnings[FILENAME]++; model_warnings++} \
		END { \
			if (found != runs || length(want_errors) != runs || length(want_warnings) != runs) exit 1; \
			for (run in want_errors) { \
				difference = errors[run] - want_errors[run]; unexpected += difference < 0 ? -difference : difference; \
				difference = warnings[run] - want_warnings[run]; unexpected += difference < 0 ? -difference : difference; \
			} \
			print "seqbench_checks = " seqbench_checks; print "chip_checks = " chip_checks; \
			print "model_errors = " model_errors + 0; print "expected_model_errors = " expected_errors; \
			print "model_warnings = " model_warnings + 0; print "expected_model_warnings = " expected_warnings; \
			print "bench_failures = " bench; print "unexpected_model_messages = " unexpected + 0; \
			print "failures = " bench + unexpected}' $(SEQBENCH_LOGS)

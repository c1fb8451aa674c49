# The flow synthesises the sequencer itself, so it needs no netlist from synth/.
FLOW_INPUTS := $(shell python3 flow/run.py --inputs) flow/run.py

$(SEQUENCER_ROUTED) $(SEQUENCER_ROUTED:.v=.spef) &: $(FLOW_INPUTS)
	python3 flow/run.py --out build/flow --only build

# Judges the run that make built, as the sign-off bench does.
.PHONY: flow
flow: $(SEQUENCER_ROUTED)
	python3 flow/run.py --out build/flow --only check

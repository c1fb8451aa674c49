# The flow synthesises the sequencer itself, so it needs no netlist from synth/.
.PHONY: flow
flow:
	python3 flow/run.py --out build/flow

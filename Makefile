SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all function decks deck-test test own-tests signoff clean
all: function

include mk/sequencer.mk
include mk/layout.mk
include mk/qcrit.mk
include mk/logic.mk
include mk/flow.mk
include mk/model.mk

decks: benches/make_decks.py
	python3 benches/make_decks.py benches

function: build/sequencer/sequencer_cosim.vvp decks
	signoff sim signoff/baolatch.toml macro --corner tt

own-tests: sequencer-test deck-test model-test

deck-test:
	python3 -m pytest -q tests/test_make_decks.py

signoff: build/sequencer/sequencer.spice build/sequencer/sequencer_cosim.vvp decks
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: own-tests signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

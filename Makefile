SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all function decks test own-tests signoff clean
all: function

include mk/sequencer.mk

decks: benches/make_decks.py
	python3 benches/make_decks.py benches

function: build/sequencer/sequencer.spice decks
	signoff sim signoff/baolatch.toml macro --corner tt

own-tests: sequencer-test

signoff: build/sequencer/sequencer.spice decks
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: own-tests signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all function decks deck-test test own-tests signoff clean
all: function

# Icarus warns once for each ifnone path of the kit's cell models, so a build keeps its output in a log
# next to its target and shows it, less those warnings, only when it fails.
define icarus
@mkdir -p $(@D)
@iverilog $(1) -o $@ > $(basename $@).compile.log 2>&1 || { grep -v "sorry: ifnone" $(basename $@).compile.log >&2; exit 1; }
endef

include mk/sequencer.mk
include mk/layout.mk
include mk/qcrit.mk
include mk/logic.mk
include mk/flow.mk
include mk/model.mk
include mk/cellsearch.mk

decks: benches/make_decks.py
	python3 benches/make_decks.py benches

function: build/sequencer/sequencer_cosim.vvp decks $(LAYOUT_GDS)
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

# The search runs outside CI, about 9 runs of one deck at each corner, with the corners side by side.
.PHONY: qcrit
qcrit: $(LAYOUT_GDS)
	python3 qcrit/search.py all

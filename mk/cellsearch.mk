# The search runs outside CI, on the schematic cell, in about 200 CPU-minutes on 4 cores.
.PHONY: cellsearch
cellsearch:
	python3 cellsearch/search.py

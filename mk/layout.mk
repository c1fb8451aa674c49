PYTHON_EXE ?= python3
LAYOUT_GDS = build/gds/rhbd10t.gds build/gds/bitcol.gds build/gds/bitarray.gds \
	build/gds/replica_cell.gds build/gds/replica_column.gds
LAYOUT_REPORTS = build/gds/spacing.txt
LAYOUT_IMAGES = doc/bitcol_cell.png doc/bitcol_column.png doc/bitarray.png

.PHONY: layout
layout: $(LAYOUT_GDS) $(LAYOUT_REPORTS)

$(LAYOUT_GDS) $(LAYOUT_REPORTS) &: layout/bitcol.py
	$(PYTHON_EXE) layout/bitcol.py build/gds

$(LAYOUT_IMAGES) &: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/bitcol.py build/gds --images doc

signoff: $(LAYOUT_GDS)

PYTHON_EXE ?= python3
LAYOUT_GDS = build/gds/rhbd10t.gds build/gds/bitcol.gds
LAYOUT_IMAGES = doc/bitcol_cell.png doc/bitcol_column.png

.PHONY: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/bitcol.py
	$(PYTHON_EXE) layout/bitcol.py build/gds

$(LAYOUT_IMAGES) &: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/bitcol.py build/gds --images doc

signoff: $(LAYOUT_GDS)

# HELDA slice layout

PYTHON ?= python3
PYTHON_EXE ?= python3
LAYOUT_BUILD := build/layout

.PHONY: layout layout-plot
layout: $(LAYOUT_BUILD)/helda_slice.gds

# one run of the script writes both the slice and the cell
$(LAYOUT_BUILD)/helda_slice.gds: layout/slice.py
	$(PYTHON) layout/slice.py $(LAYOUT_BUILD)

# the picture needs KLayout's Python module, which $(PYTHON_EXE) has on these machines
layout-plot: $(LAYOUT_BUILD)/helda_slice.gds
	$(PYTHON_EXE) layout/plot.py $< doc/slice_layout.png

# HELDA block layouts

PYTHON ?= python3
PYTHON_EXE ?= python3
LAYOUT_BUILD := build/layout
LEAVES := column refcolumn replica timing rowdec

.PHONY: layout layout-plot
layout: $(LAYOUT_BUILD)/helda_slice.gds $(foreach leaf,$(LEAVES),$(LAYOUT_BUILD)/helda_$(leaf).gds)

# one run of the slice's script writes both the slice and the cell
$(LAYOUT_BUILD)/helda_slice.gds: layout/slice.py layout/column.py layout/refcolumn.py layout/sense.py layout/cell.py layout/devices.py
	$(PYTHON) layout/slice.py $(LAYOUT_BUILD)

$(LAYOUT_BUILD)/helda_%.gds: layout/%.py layout/cell.py layout/devices.py
	$(PYTHON) layout/$*.py $(LAYOUT_BUILD)

$(LAYOUT_BUILD)/helda_column.gds: layout/sense.py
$(LAYOUT_BUILD)/helda_refcolumn.gds: layout/column.py
$(LAYOUT_BUILD)/helda_timing.gds: layout/replica.py

# the picture needs KLayout's Python module, which $(PYTHON_EXE) has on these machines
layout-plot: $(LAYOUT_BUILD)/helda_slice.gds
	$(PYTHON_EXE) layout/plot.py $< doc/slice_layout.png

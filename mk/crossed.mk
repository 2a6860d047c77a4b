# HELDA crossed corners
PYTHON ?= python3

# Name blocks to rerun some of them, for example CROSSED_BLOCKS=margin.
CROSSED_BLOCKS ?=

# The drawn slice and cell are extracted from build/layout by signoff sim, so the layout comes first.
.PHONY: crossed
crossed: ctrl layout
	@echo "crossed: about an hour of CPU in signoff sim, two runs at a time"
	$(PYTHON) -m helda.crossed $(CROSSED_BLOCKS)

# HELDA crossed corners
PYTHON ?= python3

# Name blocks to rerun some of them, for example CROSSED_BLOCKS=margin.
CROSSED_BLOCKS ?=

# The drawn slice and cell are extracted from build/layout by signoff sim, so the layout comes first.
.PHONY: crossed
crossed: ctrl layout
	@echo "crossed: about an hour of CPU in signoff sim, two runs at a time"
	$(PYTHON) -m helda.crossed $(CROSSED_BLOCKS)

# The pattern at ss 0.9 V with the longest high phase that the pin table allows at 80 MHz
LONG_HIGH_NS ?= 7.5
.PHONY: long-high
long-high: ctrl layout
	$(PYTHON) -m helda.benchgen build/long_high --only pattern --high-ns $(LONG_HIGH_NS)
	@echo "long-high: signoff sim of the pattern at ss 0.9 V, about 15 CPU-minutes on one core"
	$(SIGNOFF) sim crossed/long_high.toml pattern_long_high --corner ss --at vdd=0.9

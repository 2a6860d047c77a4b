# HELDA pin timing, outside CI
PYTHON ?= python3

# The bench simulates the routed control, so the control comes first.
.PHONY: pin-timing
pin-timing: ctrl
	@echo "pin-timing: six signoff sim runs of pins/pins.toml, two at a time, each on one core"
	$(PYTHON) -m helda.pintiming

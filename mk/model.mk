# Model sweeps for the datasheet, outside CI
PYTHON ?= python3

.PHONY: model-sweeps
# Draw the slice first, because the model simulates it extracted. The corner's own supply,
# 1.2 V, is left out, because there the model walks its grid for vmin_v instead.
model-sweeps: setup layout
	@echo "model-sweeps: the model bench at tt from 1.32 V down to the first supply that does not read, at -20, 27 and 85 C, about one CPU-minute a run"
	$(PYTHON) -m model.sweeps --corner tt --vdd=1.32,1.1,1.0,0.9,0.8,0.7,0.6,0.5 --temp=-20,27,85
	$(PYTHON) -m helda.plots model doc/model_sweeps.csv doc/model_sweeps.png

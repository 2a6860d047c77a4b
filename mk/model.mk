# Model sweeps for the datasheet, outside CI
PYTHON ?= python3

.PHONY: model-sweeps
# draw the slice first, because the model simulates it extracted
model-sweeps: setup layout
	@echo "model-sweeps: the model bench at tt over supply and temperature, about one CPU-minute a run, fifteen runs"
	$(PYTHON) -m model.sweeps --corner tt --vdd=0.8,0.9,1.0,1.1,1.32 --temp=-20,27,85

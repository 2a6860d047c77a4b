# Device tables
PYTHON ?= python3

.PHONY: tables
tables:
	$(PYTHON) helda/tables.py

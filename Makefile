# HELDA register file

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all benches check test signoff clean

all: ctrl benches
	$(SIGNOFF) sim signoff/helda.toml access --corner tt

include mk/ctrl.mk
include mk/tables.mk

benches:
	$(PYTHON) -m helda.benchgen benches

test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl benches
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config; done

check: ctrl benches test signoff

clean:
	rm -rf build

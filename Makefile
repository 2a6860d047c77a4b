# HELDA register file

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP_STAMP := build/setup.stamp

.PHONY: all setup benches check test signoff clean

all: setup ctrl benches
	@echo "make: access bench at tt, two whole-macro runs of about 5 CPU-minutes each"
	$(SIGNOFF) sim signoff/helda.toml access --corner tt

# install the Python packages once, again when the list changes
setup: $(SETUP_STAMP)

$(SETUP_STAMP): requirements.txt
	@echo "setup: installing the packages of requirements.txt"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

include mk/ctrl.mk
include mk/tables.mk

benches:
	$(PYTHON) -m helda.benchgen benches

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup ctrl benches
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config; done

check: setup ctrl benches test signoff

clean:
	rm -rf build

# HELDA register file

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP_STAMP := build/setup.stamp

.PHONY: all setup benches nodesets check test signoff clean

# run the access bench at tt, reporting each of its two runs as it finishes
all: setup ctrl layout benches
	@echo "make: signoff sim of the access bench at tt, two whole-macro runs of about 4 minutes each on one core"
	@$(PYTHON) -m helda.progress build/signoff/helda.sim.access & watcher=$$!; \
	$(SIGNOFF) sim signoff/helda.toml access --corner tt; status=$$?; \
	kill $$watcher; exit $$status

# install the Python packages once, again when the list changes
setup: $(SETUP_STAMP)

$(SETUP_STAMP): requirements.txt
	@echo "setup: installing the packages of requirements.txt"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

include mk/crossed.mk
include mk/ctrl.mk
include mk/layout.mk
include mk/model.mk
include mk/pins.mk
include mk/tables.mk

benches:
	$(PYTHON) -m helda.benchgen benches

# solve each deck's operating point again from the newer of the last sign-off's run and the last
# `signoff sim` of that bench, after a netlist change
NODESET_RUNS := access/tt pattern/tt_vdd_0.9 edge/tt_vdd_0.9 power/tt leakage/ff margin/ss_vdd_0.9_sample_1
nodesets:
	@set -e; for run in $(NODESET_RUNS); do bench=$${run%%/*}; \
	  folder=build/signoff/helda/spec/$$run; sim=build/signoff/helda.sim.$$bench/spec/$$run; \
	  if [ $$sim/run.sp -nt $$folder/run.sp ]; then folder=$$sim; fi; \
	  $(PYTHON) -m helda.nodesets $$bench $$folder; done
	$(PYTHON) -m helda.benchgen benches

test: setup
	$(PYTHON) -m pytest -q tests

# run every configuration, reporting each simulation as it finishes
signoff: setup ctrl layout benches
	@echo "make: signoff run of every configuration, about 75 minutes on 2 cores (README gives each bench's CPU time)"
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(PYTHON) -m helda.progress build/signoff/$$(basename $$config .toml) & watcher=$$!; \
	  status=0; $(SIGNOFF) run $$config || status=$$?; \
	  kill $$watcher; [ $$status -eq 0 ]; done

check: setup ctrl layout benches test signoff

clean:
	rm -rf build

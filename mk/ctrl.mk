# HELDA control netlist

PYTHON ?= python3
YOSYS ?= yosys
PDK_ROOT ?= /opt/pdk

CTRL_BUILD := build/ctrl
CTRL_PORTS := CLK RST_N REN RADDR WEN WADDR WDATA Q RDATA GO RE WE RA WA D
CTRL_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: ctrl
ctrl: $(CTRL_BUILD)/helda_ctrl.sp

# run yosys with TMPDIR=/tmp because abc can hang with another scratch directory
$(CTRL_BUILD)/helda_ctrl.json: rtl/helda_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(CTRL_BUILD)
	@echo "synthesising helda_ctrl, log in $(CTRL_BUILD)/synth.log"
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) CTRL_BUILD=$(CTRL_BUILD) $(YOSYS) -q -l $(CTRL_BUILD)/synth.log -c scripts/synth_ctrl.tcl

# read_slang numbers ports out of declaration order, so the order is given here
$(CTRL_BUILD)/helda_ctrl.sp: $(CTRL_BUILD)/helda_ctrl.json helda/ctrl_spice.py
	$(PYTHON) -m helda.ctrl_spice --kit $(CTRL_KIT_SPICE) --ports "$(CTRL_PORTS)" $< $@

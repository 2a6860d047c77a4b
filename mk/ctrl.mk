# HELDA control netlist

PYTHON ?= python3
YOSYS ?= yosys
PDK_ROOT ?= /opt/pdk

CTRL_BUILD := build/ctrl
CTRL_PORTS := CLK RST_N REN RADDR WEN WADDR WDATA Q RDATA GO RE WE RA WA D
CTRL_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
FLOW_WORK := build/flow
CTRL_ROUTED := $(FLOW_WORK)/results/ihp-sg13g2/helda_ctrl/base

.PHONY: ctrl flow
ctrl: $(CTRL_BUILD)/helda_ctrl.sp
flow: $(FLOW_WORK)/flow.stamp

# the stock flow synthesises, places and routes the control
$(FLOW_WORK)/flow.stamp: rtl/helda_ctrl.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
		flow/fastroute.tcl flow/corner_slack.tcl scripts/flow_ctrl.sh
	FLOW_WORK=$(abspath $(FLOW_WORK)) scripts/flow_ctrl.sh
	@touch $@

# run yosys with TMPDIR=/tmp because abc can hang with another scratch directory
$(CTRL_BUILD)/helda_ctrl.json: $(FLOW_WORK)/flow.stamp scripts/flow_ctrl.tcl
	@mkdir -p $(CTRL_BUILD)
	@echo "reading the routed helda_ctrl, log in $(CTRL_BUILD)/routed.log"
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) CTRL_BUILD=$(CTRL_BUILD) CTRL_ROUTED=$(CTRL_ROUTED)/6_final.v \
		$(YOSYS) -q -l $(CTRL_BUILD)/routed.log -c scripts/flow_ctrl.tcl

# the flow's port order is not the subcircuit's, so the order is given here
$(CTRL_BUILD)/helda_ctrl.sp: $(CTRL_BUILD)/helda_ctrl.json helda/ctrl_spice.py
	$(PYTHON) -m helda.ctrl_spice --kit $(CTRL_KIT_SPICE) --ports "$(CTRL_PORTS)" \
		--spef $(CTRL_ROUTED)/6_final.spef $< $@

# CALIBRATION LOGIC THROUGH ORFS

FLOW_BUILD := build/flow
FLOW_INPUTS := rtl/gt_cal.sv flow/config.mk flow/gt_cal.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/pre_cts.tcl flow/sta.tcl flow/run.sh

.PHONY: flow flow-bench

flow:
	flow/run.sh

# The flow's own output goes to stderr, so the bench prints only its three figures.
$(FLOW_BUILD)/done: $(FLOW_INPUTS)
	flow/run.sh >&2

flow-bench: $(FLOW_BUILD)/done
	@$(PYTHON) flow/flow_figures.py $(FLOW_BUILD)

# RING WITH THE RESIDUE PATH INDUCTANCE

RESIDUE_DIR := build/residue
RESIDUE_EXTRACTED := build/layout/gt_core.extracted.spice
RESIDUE_NETLIST := $(RESIDUE_DIR)/gt_core.residue.spice
INDUCTANCE_TABLE ?= layout/core_inductance.csv
# every corner of the core's limits unless set, with commas between them
RESIDUE_CORNERS ?=
SIM_JOBS ?= 2
# set to leave out the runs without the residue, as CI does: signoff's own ring bench makes them
RESIDUE_ONLY ?=

.PHONY: core-residue

# signoff takes no inductor in an extracted netlist, so this bench stands in for core_f3 with the uncarried paths
core-residue: $(RESIDUE_EXTRACTED)
	mkdir -p $(RESIDUE_DIR)
	$(PYTHON) layout/core_residue.py $(RESIDUE_EXTRACTED) $(INDUCTANCE_TABLE) $(RESIDUE_NETLIST)
	$(PYTHON) benches/post/residue_runs.py --residue $(RESIDUE_NETLIST) --extracted $(RESIDUE_EXTRACTED) \
		--table $(INDUCTANCE_TABLE) --out $(RESIDUE_DIR) -j $(SIM_JOBS) $(if $(RESIDUE_CORNERS),--corner $(RESIDUE_CORNERS)) $(if $(RESIDUE_ONLY),--residue-only)

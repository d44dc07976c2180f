# GT_CORE LAYOUT

LAYOUT_DIR := build/layout
CORE_GDS := $(LAYOUT_DIR)/gt_core.gds
CORE_EXTRACTED := $(LAYOUT_DIR)/gt_core.extracted.spice
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRC_DECK := $(KLAYOUT_KIT)/tech/drc/ihp-sg13g2.drc
CORE_CONFIG := signoff/gt_core.toml

# name, PCell and parameters of each device cell
PCELLS := \
	tail:nmos:w=1400u_l=0.5u_ng=70 \
	switch_p:pmos:w=10u_l=0.13u_ng=2 \
	switch_n:nmos:w=1u_l=0.13u_ng=1 \
	base_res:rppd:w=1u_l=0.6u \
	feed_res:rsil:w=20u_l=1u \
	tank_cap:cmim:w=17.6u_l=17.6u \
	coupling_cap:cmim:w=7.3u_l=7.3u \
	well_tap:ntap1:w=1u_l=4u \
	tail_tap:ptap1:w=61.9u_l=0.5u \
	row_tap:ptap1:w=76u_l=0.5u
PCELL_GDS := $(foreach entry,$(PCELLS),$(LAYOUT_DIR)/cells/$(word 1,$(subst :, ,$(entry))).gds)

.PHONY: gds layout layout-drc layout-space layout-png

# DRAWING AND EXTRACTION ONLY, FOR CI BEFORE SIGNOFF
gds: $(CORE_EXTRACTED)

# The PCells run one at a time, each in its own KLayout.
$(LAYOUT_DIR)/cells/%.gds: mk/layout.mk layout/pcell.py
	@mkdir -p $(dir $@)
	$(eval entry := $(filter $*:%,$(PCELLS)))
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/pcell.py -rd cell=$* -rd out=$@ \
	  -rd device=$(word 2,$(subst :, ,$(entry))) -rd params="$(subst _, ,$(word 3,$(subst :, ,$(entry))))"

$(CORE_GDS): layout/gt_core.py $(PCELL_GDS)
	$(PYTHON) layout/gt_core.py --cells $(LAYOUT_DIR)/cells --out $@

$(CORE_EXTRACTED): $(CORE_GDS) spice/gt_core.spice layout/core_extracted.py
	$(SIGNOFF) extract $(CORE_CONFIG) gt_core -D own_extraction= --to $(LAYOUT_DIR)/magic --out $(LAYOUT_DIR)/extract
	$(PYTHON) layout/core_extracted.py $(LAYOUT_DIR)/magic/gt_core.spice $@

# KIT DECK ON ONE THREAD, THEN THE WHOLE SIGN-OFF OF THE DRAWN CORE
layout-drc: $(CORE_GDS)
	klayout -b -r $(DRC_DECK) -rd input=$(abspath $(CORE_GDS)) -rd topcell=gt_core -rd thr=1 -rd run_mode=flat \
	  -rd report=$(abspath $(LAYOUT_DIR)/drc.lyrdb) -rd log=$(abspath $(LAYOUT_DIR)/drc.log) > $(LAYOUT_DIR)/drc.out
	$(PYTHON) layout/drc_count.py $(LAYOUT_DIR)/drc.lyrdb gt_core

# The kit's deck reports no space beside a wide line (M1.e, M1.f, Mn.e, Mn.f), so this check stands in for those rules
layout-space: $(CORE_GDS)
	$(PYTHON) layout/wide_space.py $(CORE_GDS) gt_core

layout: gds layout-drc layout-space
	$(SIGNOFF) run $(CORE_CONFIG)

layout-png: doc/layout.png

doc/layout.png: $(CORE_GDS) layout/render.py
	klayout -zz -r layout/render.py -rd gds=$(CORE_GDS) -rd png=$@ -rd width=640

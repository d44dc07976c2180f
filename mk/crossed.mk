CROSSED_CONFIG := crossed/crossed.toml
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,ss_cold_rcfast,ss_hot_rcfast,ff_cold_rcslow,ff_hot_rcslow
CROSSED_BENCHES := dac_step detector bias_loop bias_startup comparator selectivity ring startup
CROSSED_RUNS := build/crossed/all
CROSSED_FIGURES := f3_ghz|p3_dbm|h1_rejection_db|swing_mv|power_mw|tail_vds_mv|t90_ns|final_swing_mv|selectivity|residual_lsb_16_8|residual_lsb_16_24|residual_lsb_1_0|tau_ns|idd_ma_16|imaster_ma_16|vsd_src_mv_31|trip_error_pct|trip_error_pct_105_95|trip_error_pct_95_105|balance_v|det_settle_ns|phase_margin_deg|i0_ua|vt_mv|offset_mv|cmp_glitches|decision_ns
SIM_JOBS ?= 2

.PHONY: crossed

# SHORTEST BENCH OF EACH BLOCK AT THE CROSSED CORNERS
# The ring bench runs at its own code 16. Figures go to the terminal, and
# doc/crossed.md keeps them with the rows or budgets that judge them.
crossed: rtl
	@mkdir -p $(dir $(CROSSED_RUNS))
	status=0; \
	$(SIGNOFF) sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --schematic --samples 0 \
	  -j $(SIM_JOBS) --out $(CROSSED_RUNS) > $(CROSSED_RUNS).log || status=1; \
	grep -E "^(row |.*ngspice: )" $(CROSSED_RUNS).log; \
	for folder in $(CROSSED_RUNS)/spec/*/*/; do \
	  run=$$(basename $$(dirname $$folder))/$$(basename $$folder); \
	  figures=$$(cat $$folder/run.log $$(ls $$folder/post.log 2>/dev/null) | grep -E "^($(CROSSED_FIGURES)) = "); \
	  if [ -n "$$figures" ]; then echo "$$figures" | sed "s|^|$$run |"; else echo "$$run: no figures"; status=1; fi; \
	done; \
	exit $$status

BIAS_RUNS := build/bias
SIM_JOBS ?= 2

.PHONY: bias bias-dead

# LOOP AND START-UP AT EVERY CORNER
bias:
	$(SIGNOFF) sim $(CONFIG) bias_loop bias_startup -j $(SIM_JOBS) --out $(BIAS_RUNS)
	for log in $(BIAS_RUNS)/spec/*/*/run.log; do \
	  grep -E "^(phase_margin_deg|unity_gain_mhz|i0_ua|vt_mv|supply_ua|vbb_drop_mv) =" $$log \
	    | sed "s|^|$$(basename $$(dirname $$log)) |"; \
	done

# START-UP PATH REMOVED, THE LOOP MUST STAY DEAD
bias-dead:
	$(PYTHON) -m pytest -q tests/test_bias_startup.py

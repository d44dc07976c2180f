BIAS_RUNS := build/bias
SIM_JOBS ?= 2

.PHONY: bias buffer-bias

# LOOP, START-UP AND READY AT EVERY CORNER
bias:
	$(SIGNOFF) sim $(CONFIG) bias_loop bias_startup bias_ready_supply bias_ready -j $(SIM_JOBS) --out $(BIAS_RUNS)
	for log in $(BIAS_RUNS)/spec/*/*/run.log; do \
	  grep -E "^(phase_margin_deg|unity_gain_mhz|i0_ua|vt_mv|supply_ua|vbb_drop_mv|ready_low|ready_supply_v|vt_trip_pct|ready_ns|vt_at_ready_pct|i0_peak_pct|vt_peak_pct|vt_settle_ns) =" $$log \
	    | sed "s|^|$$(basename $$(dirname $$log)) |"; \
	done

# BUFFER CURRENT AND MIRROR HEADROOM AT EVERY CORNER
buffer-bias:
	$(SIGNOFF) sim $(CONFIG) buffer_bias -j $(SIM_JOBS) --out build/buffer_bias
	for log in build/buffer_bias/spec/buffer_bias/*/run.log; do \
	  grep -E "^(buffer_ma|mirror_ma|mirror_margin_mv|xmp2_margin_mv|vbx_mv) =" $$log \
	    | sed "s|^|$$(basename $$(dirname $$log)) |"; \
	done

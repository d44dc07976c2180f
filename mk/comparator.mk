COMPARATOR_RUNS := build/comparator
SIM_JOBS ?= 2

.PHONY: comparator-hold comparator-cm

# CLK-HIGH STABILITY AT THE FREQUENCY EXTREMES
comparator-hold:
	$(SIGNOFF) sim $(CONFIG) comparator --corner ff_cold,ss_hot --samples 0 -j $(SIM_JOBS) --out $(COMPARATOR_RUNS)/hold
	for corner in ff_cold ss_hot; do \
	  echo "comparator $$corner, at the replica common mode:"; \
	  $(PYTHON) benches/post/comparator_offset.py $(COMPARATOR_RUNS)/hold/spec/comparator/$$corner/comparator.txt || exit 1; \
	done

# OFFSET AT THE REPLICA COMMON MODE OF THE LOWEST AND HIGHEST CORNERS
comparator-cm:
	$(SIGNOFF) sim $(CONFIG) comparator --corner ss_cold,ff_hot --samples 0 -j $(SIM_JOBS) --out $(COMPARATOR_RUNS)/cm
	for corner in ss_cold ff_hot; do \
	  echo "comparator $$corner, at the replica common mode:"; \
	  $(PYTHON) benches/post/comparator_offset.py $(COMPARATOR_RUNS)/cm/spec/comparator/$$corner/comparator.txt || exit 1; \
	done

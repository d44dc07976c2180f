COMPARATOR_RUNS := build/comparator
SIM_JOBS ?= 2

.PHONY: comparator-hold comparator-cm

# CLK-HIGH STABILITY AT THE FREQUENCY EXTREMES
comparator-hold:
	$(SIGNOFF) sim $(CONFIG) comparator --corner ff_cold,ss_hot --samples 0 -j $(SIM_JOBS) --out $(COMPARATOR_RUNS)/hold
	for corner in ff_cold ss_hot; do \
	  echo "comparator $$corner, vcm 0.30 V:"; \
	  $(PYTHON) scripts/comparator_offset.py $(COMPARATOR_RUNS)/hold/spec/comparator/$$corner/comparator.txt || exit 1; \
	done

# OFFSET AT THE DETECTOR COMMON MODE OF EACH EXTREME
comparator-cm:
	$(SIGNOFF) sim $(CONFIG) comparator --corner ss_cold --samples 0 --at vcm=0.20 -j $(SIM_JOBS) --out $(COMPARATOR_RUNS)/cm_ss_cold
	$(SIGNOFF) sim $(CONFIG) comparator --corner ff_hot --samples 0 --at vcm=0.45 -j $(SIM_JOBS) --out $(COMPARATOR_RUNS)/cm_ff_hot
	for corner in ss_cold ff_hot; do \
	  echo "comparator $$corner at its own common mode:"; \
	  $(PYTHON) scripts/comparator_offset.py $$(ls -d $(COMPARATOR_RUNS)/cm_$$corner/spec/comparator/*/ | head -n 1)comparator.txt || exit 1; \
	done

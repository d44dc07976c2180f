.PHONY: dac-step

dac-step:
	$(PYTHON) scripts/dac_record.py --config $(CONFIG)

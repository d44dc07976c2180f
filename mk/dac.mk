.PHONY: dac-step

dac-step:
	$(PYTHON) benches/post/dac_record.py --config $(CONFIG)

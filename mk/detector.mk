.PHONY: detector

detector:
	$(PYTHON) scripts/detector_record.py --config $(CONFIG)

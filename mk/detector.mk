.PHONY: detector

detector:
	$(PYTHON) benches/post/detector_record.py --config $(CONFIG)

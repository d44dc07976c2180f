.PHONY: model model-records

# the model bench at tt, with its whole-circuit run at the code the model's search finds
model:
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model

# not run in CI: the model bench at the five corners, then the records in doc/model
model-records:
	$(PYTHON) model/model_records.py --out build/model-records --folder doc/model

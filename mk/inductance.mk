# LOOP INDUCTANCE OF THE CORE'S RF PATHS BY PALACE

INDUCTANCE_DIR := build/inductance
INDUCTANCE_VENV := $(INDUCTANCE_DIR)/venv
INDUCTANCE_PROCESSES ?= 6
INDUCTANCE_TABLE := layout/core_inductance.csv

.PHONY: inductance

inductance: $(INDUCTANCE_VENV)/installed
	@mkdir -p $(INDUCTANCE_DIR)
	$(PYTHON) layout/gt_core.py --paths $(INDUCTANCE_DIR)/paths.json
	$(INDUCTANCE_VENV)/bin/python layout/inductance.py --paths $(INDUCTANCE_DIR)/paths.json \
	  --work $(INDUCTANCE_DIR)/runs --processes $(INDUCTANCE_PROCESSES) --out $(INDUCTANCE_TABLE)

$(INDUCTANCE_VENV)/installed: layout/inductance-requirements.txt
	$(PYTHON) -m venv $(INDUCTANCE_VENV)
	$(INDUCTANCE_VENV)/bin/pip install -q -r layout/inductance-requirements.txt
	touch $@

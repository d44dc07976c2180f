# DEVICE AND CELL TABLES

.PHONY: tables

tables:
	$(PYTHON) scripts/tables.py

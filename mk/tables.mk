# DEVICE AND CELL TABLES

.PHONY: tables

tables:
	$(PYTHON) sizing/tables.py

# DATASHEET, ITS CURVES AND THE PHASE-NOISE ESTIMATE

DATASHEET_RUN ?= build/signoff/goringtripler
DATASHEET_CORE_RUN ?= build/signoff/gt_core
DATASHEET_RESIDUE ?= build/residue/table.md
# where the run folders come from, named in the datasheet's first lines
DATASHEET_SOURCE ?=
DATASHEET_DIR := doc/datasheet
SIM_JOBS ?= 2

.PHONY: datasheet curves phase-noise

# from a finished signoff run of both configurations, the model's records, and the two records below
datasheet:
	mkdir -p $(DATASHEET_DIR)
	$(PYTHON) doc/generators/plot_spectrum.py $(DATASHEET_RUN)/spec/cal/tt/cal.raw --out $(DATASHEET_DIR)/spectrum.png \
		--title "output harmonics, cal at tt, extracted core"
	$(PYTHON) doc/generators/plot_cal_search.py $(DATASHEET_RUN)/spec/cal/tt/cal.raw --out $(DATASHEET_DIR)/cal_search.png \
		--title "calibration search, cal at tt, extracted core"
	$(PYTHON) doc/generators/plot_startup.py $(DATASHEET_RUN)/spec/startup/ss_cold/startup.raw \
		--out $(DATASHEET_DIR)/startup.png --title "start-up envelope, startup at ss_cold, extracted core"
	$(PYTHON) doc/generators/datasheet.py $(DATASHEET_RUN) $(DATASHEET_CORE_RUN) --pictures $(DATASHEET_DIR) \
		--out doc/datasheet.md --residue $(DATASHEET_RESIDUE) $(if $(DATASHEET_SOURCE),--source "$(DATASHEET_SOURCE)")

# RING AT TT OVER TEMPERATURE AND SUPPLY
# five runs of several minutes each at the reset code; not run in CI
curves:
	$(SIGNOFF) sim records/records.toml ring --corner tt --at temp=-40,27,85 -j $(SIM_JOBS) --out build/curves/temp
	$(SIGNOFF) sim records/records.toml ring --corner tt --at vdd=1.14,1.26 -j $(SIM_JOBS) --out build/curves/vdd
	mkdir -p $(DATASHEET_DIR)
	$(PYTHON) doc/generators/plot_curves.py build/curves/temp/spec/ring build/curves/vdd/spec/ring \
		--csv $(DATASHEET_DIR)/curves.csv --out $(DATASHEET_DIR)/curves.png

# LEESON ESTIMATE AT TT
# the ring run gives the carrier and its swing, the phase_noise run the return ratios and the noise
phase-noise:
	$(SIGNOFF) sim records/records.toml phase_noise ring --corner tt -j $(SIM_JOBS) --out build/phase_noise
	mkdir -p $(DATASHEET_DIR)
	$(PYTHON) doc/generators/phase_noise.py build/phase_noise --out $(DATASHEET_DIR)/phase_noise.csv

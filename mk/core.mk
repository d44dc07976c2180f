# RING, CALIBRATION AND SWEEPS

CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
SIM_JOBS ?= 2

.PHONY: typ startup activity sweep selectivity inphase modes

typ: rtl
	$(SIGNOFF) sim $(CONFIG) cal --corner tt --samples 0 --out build/typ

startup: rtl
	$(SIGNOFF) sim $(CONFIG) startup --corner $(CORNERS) -j $(SIM_JOBS) --out build/startup

activity:
	$(PYTHON) sizing/activity.py

# F0, SWING, P3 AND TAIL DRAIN AGAINST CODE
sweep:
	$(SIGNOFF) sim records/records.toml ring --corner $(CORNERS) --at code=0,8,16,24,31 -j $(SIM_JOBS) --out build/sweep
	$(PYTHON) benches/post/sweep_table.py build/sweep/spec/ring
	$(PYTHON) doc/generators/plot_sweep.py build/sweep/spec/ring

selectivity:
	$(SIGNOFF) sim $(CONFIG) selectivity --corner $(CORNERS) -j $(SIM_JOBS) --out build/selectivity

inphase:
	$(SIGNOFF) sim $(CONFIG) inphase --corner $(CORNERS) --at code=0,16,31 -j $(SIM_JOBS) --out build/inphase

# RETURN RATIOS OF BOTH RING ROTATIONS
modes:
	$(SIGNOFF) sim $(CONFIG) modes --corner $(CORNERS) --at code=0,16,31 -j $(SIM_JOBS) --out build/modes

# PHASED CALIBRATION RUN AGAINST FINE SETTINGS THROUGHOUT
# code, cycle count and DET - REP at each strobe must agree; the fine run takes about three times as long
.PHONY: cal-phasing
cal-phasing: rtl
	$(SIGNOFF) sim records/records.toml cal cal_fine --corner tt,ss_hot --samples 0 -j 4 --out build/cal_phasing

# SUPPLY IMPEDANCE AT THE CHIP
.PHONY: supply
supply:
	$(SIGNOFF) sim records/records.toml supply --corner $(CORNERS) -j $(SIM_JOBS) --out build/supply

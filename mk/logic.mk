# CALIBRATION LOGIC

RTL_SOURCES := rtl/gt_cal.sv rtl/gt_cal_cosim.sv

.PHONY: rtl logic-bench

all: rtl

rtl: build/rtl/gt_cal_cosim.vvp

build/rtl/gt_cal_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s gt_cal_cosim -o $@ $(RTL_SOURCES)

logic-bench:
	@$(PYTHON) tb/logic_bench.py

# Control logic: co-simulation build, testbench and reset test
IVERILOG ?= iverilog

RTL_SOURCES = rtl/cuedrive_ctrl.sv rtl/cuedrive_ctrl_cosim.sv

.PHONY: rtl rtl-check

rtl: build/rtl/cuedrive_ctrl.vvp

build/rtl/cuedrive_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s cuedrive_ctrl_cosim -o $@ $(RTL_SOURCES)

rtl-check:
	$(PYTHON) benches/rtl/run_rtl.py --out build/rtl/bench --check

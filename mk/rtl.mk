# Control logic: co-simulation build and Icarus self-check
IVERILOG ?= iverilog
VVP ?= vvp

RTL_SOURCES = rtl/cuedrive_ctrl.sv rtl/cuedrive_ctrl_cosim.sv

.PHONY: rtl rtl-check

rtl: build/rtl/cuedrive_ctrl.vvp

build/rtl/cuedrive_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s cuedrive_ctrl_cosim -o $@ $(RTL_SOURCES)

build/rtl/cuedrive_ctrl_check.vvp: rtl/cuedrive_ctrl.sv tests/rtl/cuedrive_ctrl_check.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s cuedrive_ctrl_check -o $@ $^

rtl-check: build/rtl/cuedrive_ctrl_check.vvp
	$(VVP) -n $<

IVERILOG ?= iverilog
LOGIC_SOURCES := rtl/sar_cosim.sv rtl/sar_control.sv rtl/clock_gate.sv

.PHONY: logic logic-test

logic: build/logic/sar_cosim.vvp

# ngspice's libvvp refuses a file from another Icarus release, so IVERILOG must match it
build/logic/sar_cosim.vvp: $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(LOGIC_SOURCES)

logic-test:
	tests/logic/run.sh

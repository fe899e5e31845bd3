IVERILOG ?= iverilog
# the logic's sources, one path a line from the project's root, in rtl/logic.f, which the logic
# benches, the model bench and the flow read too
LOGIC_SOURCES := rtl/sar_cosim.sv $(shell cat rtl/logic.f)

.PHONY: logic logic-test

logic: build/logic/sar_cosim.vvp

# ngspice's libvvp refuses a file from another Icarus release, so IVERILOG must match it
build/logic/sar_cosim.vvp: $(LOGIC_SOURCES) rtl/logic.f
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(LOGIC_SOURCES)

logic-test:
	tests/logic/run.sh

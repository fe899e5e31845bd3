rtl/sar_control.sv
rtl/clock_gate.sv

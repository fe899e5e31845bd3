current_design sar_control

# 8 MHz, the clock of the 1 MS/s case, so that 4 MHz holds too
set clk_period 125.0

# the power report reads these constraints at 4 MHz
if {[info exists ::env(LOGIC_CLOCK_NS)]} {
  set clk_period $::env(LOGIC_CLOCK_NS)
}
set port_budget [expr {0.2 * $clk_period}]
set decision_budget [expr {0.3 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# cmpclk is ~clk behind the kit gate. It is combinational, so its latency is not traced through the decide register,
# and it has no output delay, because the comparator takes it as its clock
create_generated_clock -name cmpclk -source [get_ports clk] -combinational -invert [get_ports cmpclk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
set_input_delay -clock clk -max $port_budget [get_ports {rst_n speed}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n speed}]

# dec is sampled at the rising edge of clk after the comparator clock rise that started the decision
set_input_delay -clock cmpclk -max $decision_budget [get_ports dec]
set_input_delay -clock cmpclk -min 0.0 [get_ports dec]

set data_outputs [get_ports {reset compute sel[*] code[*] valid}]
set_output_delay -clock clk -max $port_budget $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

`timescale 1ns / 1ps

// the kit's latch-based gate for synthesis, so that the flow times its enable
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated)
  );
`else
  logic latched;

  always_latch begin
    if (!clk) latched = enable;
  end

  assign gated = clk & latched;
`endif

endmodule

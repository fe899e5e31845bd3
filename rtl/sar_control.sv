`timescale 1ns / 1ps

module sar_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       speed,
  input  logic       dec,
  output logic       reset,
  output logic       compute,
  output logic [4:0] sel,
  output logic       cmpclk,
  output logic [4:0] code,
  output logic       valid
);

  localparam logic [2:0] RESET_CYCLE   = 3'd0;
  localparam logic [2:0] COMPUTE_CYCLE = 3'd1;
  localparam logic [2:0] SHARE_CYCLE   = 3'd2;
  localparam logic [2:0] LAST_CYCLE    = 3'd7;
  localparam logic [6:0] HOLD_CYCLES   = 7'd72;

  logic [2:0] cycle;
  logic       holding;
  logic [6:0] hold_count;
  logic [4:0] bit_mask;
  logic       compute_rise;
  logic       compute_fall;
  logic       decide;
  logic       clock_low;
  logic       gated_clock;
  logic [4:0] kept;

  // an unknown decision drops the trial bit, so no x reaches the state
  always_comb begin
    if (dec) kept = sel;
    else     kept = sel & ~bit_mask;
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle        <= RESET_CYCLE;
      holding      <= 1'b0;
      hold_count   <= 7'd0;
      reset        <= 1'b1;
      compute_rise <= 1'b0;
      decide       <= 1'b0;
      sel          <= 5'd0;
      bit_mask     <= 5'd0;
      code         <= 5'd0;
      valid        <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (cycle)
        RESET_CYCLE: begin
          if (holding) begin
            if (hold_count == 7'd1) begin
              holding      <= 1'b0;
              cycle        <= COMPUTE_CYCLE;
              compute_rise <= 1'b1;
            end
            hold_count <= hold_count - 7'd1;
          end else if (speed) begin
            holding    <= 1'b1;
            hold_count <= HOLD_CYCLES;
          end else begin
            cycle        <= COMPUTE_CYCLE;
            compute_rise <= 1'b1;
          end
        end

        COMPUTE_CYCLE: begin
          cycle        <= SHARE_CYCLE;
          reset        <= 1'b0;
          compute_rise <= 1'b0;
        end

        SHARE_CYCLE: begin
          cycle    <= cycle + 3'd1;
          decide   <= 1'b1;
          sel      <= 5'b10000;
          bit_mask <= 5'b10000;
        end

        LAST_CYCLE: begin
          cycle    <= RESET_CYCLE;
          reset    <= 1'b1;
          decide   <= 1'b0;
          sel      <= 5'd0;
          bit_mask <= 5'd0;
          code     <= kept;
          valid    <= 1'b1;
        end

        default: begin
          cycle    <= cycle + 3'd1;
          sel      <= kept | (bit_mask >> 1);
          bit_mask <= bit_mask >> 1;
        end
      endcase
    end
  end

  // compute falls half a cycle into share
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) compute_fall <= 1'b0;
    else        compute_fall <= compute_rise;
  end

  assign compute = compute_rise | compute_fall;

  // comparator clock gate
  assign clock_low = ~clk;

  clock_gate comparator_gate (
    .clk    (clock_low),
    .enable (decide),
    .gated  (gated_clock)
  );

  // the kit's gate has no reset and powers up unknown, so decide, which resets at once, clears its output
  assign cmpclk = gated_clock & decide;

endmodule

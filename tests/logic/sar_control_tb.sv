`timescale 1ns / 1ps

module sar_control_tb;

  localparam real PERIOD = 250.0;
  localparam int  LEVELS = 17;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       speed = 1'b0;
  logic       dec;
  logic       reset;
  logic       compute;
  logic [4:0] sel;
  logic       cmpclk;
  logic [4:0] code;
  logic       valid;

  int failures = 0;
  int conversions = 0;
  int position = 0;
  int length = 8;
  int level = 0;
  int finished_level = -1;
  int schedule[$];
  logic [4:0] held_code = 5'd0;

  // the column's pins
  logic [15:0] x = '0;
  logic [15:0] wwl = '0;
  logic        wdata = 1'b0;

  sar_control dut (.*);

  // the real-number model of the column, with every error term at zero
  column_model column (
    .vdd     (1.2),
    .vss     (0.0),
    .vref    (0.75),
    .x       (x),
    .wwl     (wwl),
    .wdata   (wdata),
    .reset   (reset),
    .compute (compute),
    .sel     (sel),
    .cmpclk  (cmpclk),
    .dec     (dec)
  );

  // inputs with exactly n ones, from the bench's own fixed-seed generator
  int seed = 7;

  function automatic logic [15:0] inputs_for(int n);
    logic [15:0] word;
    int row;
    word = '0;
    while ($countones(word) < n) begin
      row = $unsigned($random(seed)) % 16;
      word[row] = 1'b1;
    end
    return word;
  endfunction

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [4:0] trial(int value, int step);
    logic [4:0] above;
    above = 5'(value) & ~((5'd1 << (5 - step)) - 5'd1);
    return above | (5'd1 << (4 - step));
  endfunction

  task automatic expect_bit(string name, logic actual, logic wanted);
    if (actual !== wanted) begin
      failures++;
      if (failures <= 20)
        $display("%0t: %s is %b, expected %b (position %0d of %0d, level %0d)",
                 $time, name, actual, wanted, position, length, level);
    end
  endtask

  task automatic expect_word(string name, logic [4:0] actual, logic [4:0] wanted);
    if (actual !== wanted) begin
      failures++;
      if (failures <= 20)
        $display("%0t: %s is %b, expected %b (position %0d of %0d, level %0d)",
                 $time, name, actual, wanted, position, length, level);
    end
  endtask

  // reference sequence, advanced at every rising edge
  always @(posedge clk) begin
    if (rst_n) begin
      if (position == 0) length = speed ? 80 : 8;
      position++;
      if (position == length) begin
        position = 0;
        finished_level = level;
        conversions++;
        level = schedule.size() > 0 ? schedule.pop_front() : 0;
        x = inputs_for(level);
      end
    end
  end

  // checks in each half cycle
  always @(posedge clk) begin
    if (rst_n) begin
      #(PERIOD / 4);
      check(1'b0);
    end
  end

  always @(negedge clk) begin
    if (rst_n) begin
      #(PERIOD / 4);
      check(1'b1);
    end
  end

  task automatic check(logic second_half);
    int step;
    logic in_decide;
    step = position - (length - 5);
    in_decide = step >= 0;

    expect_bit("reset", reset, position < length - 6);
    expect_bit("compute", compute, position == length - 7 || (position == length - 6 && !second_half));
    expect_word("sel", sel, in_decide ? trial(level, step) : 5'd0);
    expect_bit("cmpclk", cmpclk, in_decide && second_half);

    if (position == 0 && finished_level >= 0) begin
      expect_bit("valid", valid, 1'b1);
      expect_word("code", code, 5'(finished_level));
      held_code = 5'(finished_level);
    end else begin
      expect_bit("valid", valid, 1'b0);
      expect_word("code", code, held_code);
    end
  endtask

  initial begin
    level = 0;
    x = inputs_for(level);
    for (int n = 1; n < LEVELS; n++) schedule.push_back(n);
    for (int n = 0; n < LEVELS; n++) schedule.push_back(n);

    // every weight 1, written row by row during reset
    wdata = 1'b1;
    for (int row = 0; row < 16; row++) begin
      #(PERIOD / 8) wwl[row] = 1'b1;
      #(PERIOD / 8) wwl[row] = 1'b0;
    end

    // release between edges, in the first reset cycle
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // fast conversions, then the slow ones
    wait (conversions == LEVELS);
    @(negedge clk) speed = 1'b1;
    wait (conversions == 2 * LEVELS);
    @(negedge clk) speed = 1'b0;

    // asynchronous reset in the middle of a decision
    wait (position == 5);
    @(negedge clk) #(PERIOD / 8) rst_n = 1'b0;
    #1;
    expect_bit("reset", reset, 1'b1);
    expect_bit("compute", compute, 1'b0);
    expect_word("sel", sel, 5'd0);
    expect_bit("cmpclk", cmpclk, 1'b0);
    expect_word("code", code, 5'd0);
    expect_bit("valid", valid, 1'b0);
    position = 0;
    finished_level = -1;
    held_code = 5'd0;
    level = 13;
    x = inputs_for(level);
    @(posedge clk) #(PERIOD / 4) rst_n = 1'b1;

    // one more conversion after the reset
    wait (conversions == 2 * LEVELS + 1);
    repeat (4) @(posedge clk);

    if (conversions != 2 * LEVELS + 1) failures++;
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 4000);
    $display("timeout after %0d conversions", conversions);
    $display("failures = %0d", failures + 1);
    $fatal(1, "timeout");
  end

endmodule

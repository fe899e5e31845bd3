`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 250.0;
  localparam int  CYCLES = 170;
  localparam logic [2:0] VALUES = 3'bx10;

  logic        clk     [3];
  logic        rst_n   [3];
  logic        speed   [3];
  logic        dec     [3];
  logic [13:0] outputs [3];
  logic [13:0] unknown [3];
  logic [18:0] state   [3];
  logic [18:0] unknown_state [3];

  int unknown_outputs = 0;
  int unknown_registers = 0;
  int checks = 0;

  // one copy for each input value, so every copy starts from power-up
  for (genvar c = 0; c < 3; c++) begin : copy
    logic       reset;
    logic       compute;
    logic [4:0] sel;
    logic       cmpclk;
    logic [4:0] code;
    logic       valid;

    sar_control dut (
      .clk     (clk[c]),
      .rst_n   (rst_n[c]),
      .speed   (speed[c]),
      .dec     (dec[c]),
      .reset   (reset),
      .compute (compute),
      .sel     (sel),
      .cmpclk  (cmpclk),
      .code    (code),
      .valid   (valid)
    );

    assign outputs[c] = {reset, compute, sel, cmpclk, code, valid};

    // Icarus takes the else branch of an x condition, so a register without reset whose x only
    // steers an if leaves the outputs known; the state registers are looked at directly
    assign state[c] = {dut.cycle, dut.holding, dut.hold_count, dut.bit_mask, dut.compute_rise,
                       dut.compute_fall, dut.decide};
  end

  // copy each word first, because this Icarus reads a bit of an array word as unknown
  task automatic look();
    logic [13:0] word;
    logic [18:0] registers;
    for (int c = 0; c < 3; c++) begin
      word = outputs[c];
      for (int i = 0; i < 14; i++)
        if (word[i] === 1'bx || word[i] === 1'bz) unknown[c][i] = 1'b1;
      registers = state[c];
      for (int i = 0; i < 19; i++)
        if (registers[i] === 1'bx || registers[i] === 1'bz) unknown_state[c][i] = 1'b1;
    end
    checks++;
  endtask

  task automatic set_clock(logic level);
    for (int c = 0; c < 3; c++) clk[c] = level;
  endtask

  initial begin
    for (int c = 0; c < 3; c++) begin
      unknown[c] = '0;
      unknown_state[c] = '0;
      rst_n[c] = 1'bx;
      clk[c] = VALUES[c];
      speed[c] = VALUES[c];
      dec[c] = VALUES[c];
    end

    // reset held with every input at the value
    #(PERIOD / 4);
    for (int c = 0; c < 3; c++) rst_n[c] = 1'b0;
    #(PERIOD / 4) look();
    #(PERIOD / 4) look();

    // release with the clock still at the value, then clock on
    for (int c = 0; c < 3; c++) rst_n[c] = 1'b1;
    #(PERIOD / 4) look();
    repeat (CYCLES) begin
      #(PERIOD / 4) set_clock(1'b1);
      #(PERIOD / 4) look();
      #(PERIOD / 4) set_clock(1'b0);
      #(PERIOD / 4) look();
    end

    for (int c = 0; c < 3; c++) begin
      $display("inputs at %b: %0d unknown outputs, %0d unknown register bits", VALUES[c],
               $countones(unknown[c]), $countones(unknown_state[c]));
      unknown_outputs += $countones(unknown[c]);
      unknown_registers += $countones(unknown_state[c]);
    end
    if (checks != 3 + 2 * CYCLES) unknown_outputs++;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("unknown_registers = %0d", unknown_registers);
    $finish;
  end

endmodule

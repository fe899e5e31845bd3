`timescale 1ns / 1ps

// the model under sar_control, one conversion a vector, from +vectors=FILE (weights and inputs in
// hex, one conversion a line) or from +random=COUNT fixed-seed words (+vector_seed=N); with
// +uniform_levels the popcount of each random vector is drawn uniformly from 0 to 16, and with
// +vectors_per_column=N every N random vectors go to a new column with its own offset (+column_seed=N)
module column_model_tb;

  localparam real PERIOD = 250.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        speed = 1'b0;
  logic [15:0] x = '0;
  logic [15:0] wwl = '0;
  logic        wdata = 1'b0;
  logic        reset;
  logic        compute;
  logic [4:0]  sel;
  logic        cmpclk;
  logic        dec;
  logic [4:0]  code;
  logic        valid;

  // trial code and estimate of n at the latest decision
  logic [4:0]  last_trial;
  real         last_line;
  real         last_estimate;

  real vdd = 1.2;
  real vss = 0.0;
  real vref = 0.75;

  always #(PERIOD / 2) clk = ~clk;

  sar_control control (
    .clk     (clk),
    .rst_n   (rst_n),
    .speed   (speed),
    .dec     (dec),
    .reset   (reset),
    .compute (compute),
    .sel     (sel),
    .cmpclk  (cmpclk),
    .code    (code),
    .valid   (valid)
  );

  column_model column (
    .vdd     (vdd),
    .vss     (vss),
    .vref    (vref),
    .x       (x),
    .wwl     (wwl),
    .wdata   (wdata),
    .reset   (reset),
    .compute (compute),
    .sel     (sel),
    .cmpclk  (cmpclk),
    .dec     (dec)
  );

  // the model decides at the clock rise, so its line is read just after it
  always @(posedge cmpclk) begin
    #1;
    last_trial    = sel;
    last_line     = column.line_lsb;
    last_estimate = real'(sel) - 0.5 - column.input_lsb;
  end

  // random words with a given number of weighted active rows, the other inputs only on w = 0 rows
  task automatic level_vector(output logic [15:0] weights, output logic [15:0] inputs, inout integer seed);
    logic [15:0] products;
    integer target;
    integer placed;
    integer row;
    weights = $random(seed);
    inputs = $random(seed);
    target = $dist_uniform(seed, 0, 16);
    products = '0;
    placed = 0;
    while (placed < target) begin
      row = $dist_uniform(seed, 0, 15);
      if (!products[row]) begin
        products[row] = 1'b1;
        placed = placed + 1;
      end
    end
    weights = weights | products;
    inputs = (inputs & ~weights) | products;
  endtask

  task automatic write_word(input logic [15:0] weights);
    for (int row = 0; row < 16; row++) begin
      wdata = weights[row];
      #5 wwl[row] = 1'b1;
      #10 wwl[row] = 1'b0;
      #5;
    end
  endtask

  task automatic convert(input logic [15:0] weights, input logic [15:0] inputs, input integer results);
    integer n;
    logic [15:0] products;
    rst_n = 1'b0;
    write_word(weights);
    x = inputs;

    // release on a falling clock edge, as the column benches do
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge valid);
    #1;
    // icarus 13 miscounts $countones of an expression, so the word is counted from a variable
    products = weights & inputs;
    n = $countones(products);
    $fdisplay(results, "%0d %0d %0d %.6f %.6f %.6f", n, code, last_trial, last_line, last_estimate, column.offset_mv);
  endtask

  initial begin : run
    string vectors;
    string line;
    string results_path;
    integer results;
    integer count;
    integer vector_seed;
    integer vectors_per_column;
    integer column_stream;
    integer file;
    integer fields;
    logic [15:0] weights;
    logic [15:0] inputs;

    if (!$value$plusargs("results=%s", results_path)) $fatal(1, "column_model_tb: no +results=FILE");
    if (!$value$plusargs("speed=%d", speed)) speed = 1'b0;
    results = $fopen(results_path, "w");
    if (results == 0) $fatal(1, "column_model_tb: cannot write %0s", results_path);

    #(PERIOD);
    if ($value$plusargs("vectors=%s", vectors)) begin
      file = $fopen(vectors, "r");
      if (file == 0) $fatal(1, "column_model_tb: cannot open %0s", vectors);
      while ($fgets(line, file)) begin
        if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
        fields = $sscanf(line, "%h %h", weights, inputs);
        if (fields != 2) $fatal(1, "column_model_tb: unreadable line in %0s: %0s", vectors, line);
        convert(weights, inputs, results);
      end
      $fclose(file);
    end else if ($value$plusargs("random=%d", count)) begin
      if (!$value$plusargs("vector_seed=%d", vector_seed)) vector_seed = 1;
      if (!$value$plusargs("vectors_per_column=%d", vectors_per_column)) vectors_per_column = 0;
      if (!$value$plusargs("column_seed=%d", column_stream)) column_stream = 1;
      for (int k = 0; k < count; k++) begin
        // each column's seed comes from one stream: $dist_normal gives correlated draws from neighbouring seeds
        if (vectors_per_column > 0 && k % vectors_per_column == 0)
          column.draw_column($random(column_stream));
        if ($test$plusargs("uniform_levels")) begin
          level_vector(weights, inputs, vector_seed);
        end else begin
          weights = $random(vector_seed);
          inputs  = $random(vector_seed);
        end
        convert(weights, inputs, results);
      end
    end else begin
      $fatal(1, "column_model_tb: give +vectors=FILE or +random=COUNT");
    end

    $fclose(results);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module column_model (
  input  real         vdd,
  input  real         vss,
  input  real         vref,
  input  logic [15:0] x,
  input  logic [15:0] wwl,
  input  logic        wdata,
  input  logic        reset,
  input  logic        compute,
  input  logic [4:0]  sel,
  input  logic        cmpclk,
  output logic        dec
);

  localparam int ROWS = 16;

  // units on each line: rows, the dac and the offset unit
  localparam real LINE_UNITS = 16.0 + 31.0 + 0.5;

  // error terms, all zero for the ideal column
  real lsb_mv;
  real injection_lsb;
  real idle_row_lsb;
  real active_row_lsb;
  real kickback_lsb;
  real droop_lsb_per_us;
  real offset_mv;
  real offset_mean_mv;
  real offset_sigma_mv;
  real noise_uv;
  integer noise_seed;

  logic [ROWS-1:0] weight;
  logic            shared;
  integer          active_rows;
  integer          idle_rows;
  integer          decisions;
  realtime         first_decision;

  // V(CL) - V(RL) and the comparator's input, both in lsb, at the latest decision
  real line_lsb;
  real input_lsb;

  function automatic integer popcount(input logic [ROWS-1:0] word);
    popcount = 0;
    for (int row = 0; row < ROWS; row++)
      popcount = popcount + word[row];
  endfunction

  // parameters from +model_params=FILE, lines "name value"
  initial begin : parameters
    string path;
    string name;
    real value;
    integer file;
    integer fields;

    lsb_mv           = 0.0;
    injection_lsb    = 0.0;
    idle_row_lsb     = 0.0;
    active_row_lsb   = 0.0;
    kickback_lsb     = 0.0;
    droop_lsb_per_us = 0.0;
    offset_mv        = 0.0;
    offset_mean_mv   = 0.0;
    offset_sigma_mv  = 0.0;
    noise_uv         = 0.0;
    if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 1;

    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "column_model: cannot open %0s", path);
      while (!$feof(file)) begin
        fields = $fscanf(file, "%s %f\n", name, value);
        if (fields == 2) begin
          // icarus 13 cannot take a string as the expression of a case
          if      (name == "lsb_mv")           lsb_mv = value;
          else if (name == "injection_lsb")    injection_lsb = value;
          else if (name == "idle_row_lsb")     idle_row_lsb = value;
          else if (name == "active_row_lsb")   active_row_lsb = value;
          else if (name == "kickback_lsb")     kickback_lsb = value;
          else if (name == "droop_lsb_per_us") droop_lsb_per_us = value;
          else if (name == "offset_mv")        offset_mv = value;
          else if (name == "offset_mean_mv")   offset_mean_mv = value;
          else if (name == "offset_sigma_mv")  offset_sigma_mv = value;
          else if (name == "noise_uv")         noise_uv = value;
          else $fatal(1, "column_model: unknown parameter %0s in %0s", name, path);
          $display("column_model: %0s = %.9g", name, value);
        end else if (fields != -1) begin
          $fatal(1, "column_model: unreadable line in %0s", path);
        end
      end
      $fclose(file);
    end
  end

  // ideal lsb, VREF Cu / Ceff, unless the file gives a measured one
  function automatic real lsb_volts();
    if (lsb_mv > 0.0) lsb_volts = lsb_mv * 1e-3;
    else              lsb_volts = vref / LINE_UNITS;
  endfunction

  // another column of the population: its comparator offset drawn from the mismatch run's mean and sigma
  task automatic draw_column(input integer seed);
    integer draw;
    if (offset_sigma_mv <= 0.0) $fatal(1, "column_model: a column is drawn without offset_sigma_mv");
    draw = seed;
    offset_mv = offset_mean_mv + offset_sigma_mv * $dist_normal(draw, 0, 1000000) * 1e-6;
  endtask

  // write port: a bitcell follows wdata while its wordline is high
  always @(wwl or wdata)
    for (int row = 0; row < ROWS; row++)
      if (wwl[row]) weight[row] = wdata;

  // share: every active plate returns to ground and the line drops by n + 1/2 units
  always @(negedge compute) begin
    if (!reset) begin
      active_rows = popcount(weight & x);
      idle_rows   = popcount(~weight & x);
      shared      = 1'b1;
      decisions   = 0;
    end
  end

  always @(posedge reset) shared = 1'b0;

  // decision: DEC goes high when CL is below RL by more than the comparator's offset
  always @(posedge cmpclk) begin
    real noise_lsb;
    if (shared && !reset) begin
      if (decisions == 0) first_decision = $realtime;
      line_lsb = real'(sel) - real'(active_rows) - 0.5
               + injection_lsb + idle_row_lsb * idle_rows + active_row_lsb * active_rows
               + kickback_lsb * decisions
               + droop_lsb_per_us * ($realtime - first_decision) * 1e-3;
      noise_lsb = noise_uv * 1e-6 / lsb_volts() * $dist_normal(noise_seed, 0, 1000000) * 1e-6;
      input_lsb = line_lsb + offset_mv * 1e-3 / lsb_volts() + noise_lsb;
      dec = input_lsb < 0.0;
      decisions = decisions + 1;
    end
  end

  // the sr latch is cleared while RESET is high
  always @(reset)
    if (reset) dec = 1'b0;

  initial begin
    weight = '0;
    shared = 1'b0;
    decisions = 0;
    active_rows = 0;
    idle_rows = 0;
    first_decision = 0;
    line_lsb = 0.0;
    input_lsb = 0.0;
    dec = 1'b0;
  end

endmodule

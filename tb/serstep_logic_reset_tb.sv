`timescale 1ns / 1ps

module serstep_logic_reset_tb #(
    parameter int BITS = 8
);

  localparam int THERMO = (BITS == 8) ? 15 : 31;
  localparam int BINARY = (BITS == 8) ? 4 : 5;
  localparam int MEASUREMENTS = 1 + BINARY + THERMO;
  localparam int INDEX_BITS = (BITS == 8) ? 5 : 6;
  localparam int COUNT_BITS = (BITS == 8) ? 10 : 13;

  logic                  clk = 1'b0;
  logic                  rst_n;
  logic [INDEX_BITS-1:0] bist_first = '0;
  logic [INDEX_BITS-1:0] bist_last = INDEX_BITS'(MEASUREMENTS - 1);
  logic                  bist_cycles = 1'b0;
  logic [BITS-1:0]       code = '0;
  logic                  bist_start = 1'b0;
  logic [INDEX_BITS-1:0] result_sel = '0;
  logic                  cko = 1'b0;
  logic                  bist_busy;
  logic                  bist_done;
  logic                  bist_error;
  logic [COUNT_BITS-1:0] result;
  logic [THERMO-1:0]     t_sel;
  logic [BINARY-1:0]     b_sel;
  logic                  tm;
  logic                  s1;
  logic                  s2;
  logic                  be0;
  logic                  be1;
  logic                  sten;

  generate
    if (BITS == 8) begin : version
      serstep_logic dut (.*);
    end else begin : version
      serstep10_logic dut (.*);
    end
  endgenerate

  bit clock_running = 1'b0;
  bit ico_running = 1'b0;

  always #50 if (clock_running) clk = ~clk;
  always #27.7 if (ico_running) cko = ~cko;

  int unknown_outputs = 0;
  int seed = 7;
  int checkpoints = 0;

  // every output, at every result_sel
  task automatic check_outputs(input string where);
    for (int sel = 0; sel < (1 << INDEX_BITS); sel++) begin
      result_sel = INDEX_BITS'(sel);
      #1;
      checkpoints++;
      if ((^{bist_busy, bist_done, bist_error, result, t_sel, b_sel, tm, s1, s2, be0, be1, sten}) === 1'bx) begin
        unknown_outputs++;
        $display("unknown output %s, result_sel %0d: busy %b done %b error %b result %b t_sel %b b_sel %b tm %b s1 %b s2 %b be %b%b sten %b",
                 where, sel, bist_busy, bist_done, bist_error, result, t_sel, b_sel, tm, s1, s2, be1, be0, sten);
      end
    end
  endtask

  initial begin

    // reset before any clock edge, from an unknown rst_n to make its fall an event
    #1 rst_n = 1'b0;
    #4;
    check_outputs("in reset, no clock");

    clock_running = 1'b1;
    repeat (5) @(negedge clk);
    check_outputs("in reset, clock running");

    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    check_outputs("after reset, ico stopped");

    ico_running = 1'b1;
    repeat (5) @(negedge clk);
    check_outputs("after reset, ico running");

    // random static inputs
    for (int i = 0; i < 8; i++) begin
      code = BITS'($random(seed));
      bist_first = INDEX_BITS'($random(seed));
      bist_last = INDEX_BITS'($random(seed));
      bist_cycles = 1'($random(seed));
      repeat (3) @(negedge clk);
      check_outputs("idle, random inputs");
    end

    // reset in the middle of a run
    bist_first = '0;
    bist_last = INDEX_BITS'(MEASUREMENTS - 1);
    bist_cycles = 1'b0;
    bist_start = 1'b1;
    repeat (400) @(negedge clk);
    check_outputs("during a run");
    rst_n = 1'b0;
    #5;
    check_outputs("reset during a run");
    bist_start = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    check_outputs("after reset during a run");

    $display("checked %0d output sets", checkpoints);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

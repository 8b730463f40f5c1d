`timescale 1ns / 1ps

// CYCLES of 0 keeps the 10-bit logic's own production cycles
module serstep_model_bench #(
    parameter int BITS = 8,
    parameter int CYCLES = 0
);

  localparam real CLOCK_PERIOD_NS = 100.0;
  localparam int THERMO = (BITS == 8) ? 15 : 31;
  localparam int BINARY = (BITS == 8) ? 4 : 5;
  localparam int MEASUREMENTS = 1 + BINARY + THERMO;
  localparam int INDEX_BITS = (BITS == 8) ? 5 : 6;
  localparam int COUNT_BITS = (BITS == 8) ? 10 : 13;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b0;
  logic [INDEX_BITS-1:0] bist_first = '0;
  logic [INDEX_BITS-1:0] bist_last = INDEX_BITS'(MEASUREMENTS - 1);
  logic                  bist_cycles = 1'b0;
  logic [BITS-1:0]       code = '0;
  logic                  bist_start = 1'b0;
  logic [INDEX_BITS-1:0] result_sel = '0;
  logic [4:0]            trim = 5'd16;
  logic                  cko;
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
  logic                  gate;
  int                    production_cycles;

  generate
    if (BITS == 8) begin : version
      serstep_logic logic_core (.*);
      assign gate = logic_core.gate;
      initial production_cycles = logic_core.CYCLES;
    end else if (CYCLES == 0) begin : version
      serstep10_logic logic_core (.*);
      assign gate = logic_core.core.gate;
      initial production_cycles = logic_core.CYCLES;
    end else begin : version
      serstep10_logic #(.CYCLES(CYCLES)) logic_core (.*);
      assign gate = logic_core.core.gate;
      initial production_cycles = logic_core.CYCLES;
    end
  endgenerate

  serstep_analog_model #(
      .THERMO(THERMO),
      .BINARY(BINARY)
  ) analog (
      .t_sel(t_sel),
      .b_sel(b_sel),
      .trim (trim),
      .s1   (s1),
      .s2   (s2),
      .be0  (be0),
      .be1  (be1),
      .sten (sten),
      .cko  (cko)
  );

  always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

  function automatic string name_of(input int index);
    if (index == 0) return "base";
    if (index <= BINARY) return $sformatf("b%0d", index - 1);
    return $sformatf("t%0d", index - 1 - BINARY);
  endfunction

  // ico phase at every edge of the gate, for counts that are not quantised
  integer phase_file = 0;

  bit gate_opened = 1'b0;

  always @(posedge gate)
    if (phase_file != 0) begin
      $fdisplay(phase_file, "open %.3f %.6f", $realtime, analog.phase_now());
      gate_opened = 1'b1;
    end

  // the gate leaves x for 0 at reset, which is no gate
  always @(negedge gate)
    if (phase_file != 0 && gate_opened) $fdisplay(phase_file, "close %.3f %.6f", $realtime, analog.phase_now());

  function automatic integer open_output(input string path);
    integer file;
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("model bench: cannot write %s", path);
      $fatal(1);
    end
    return file;
  endfunction

  function automatic int signed_count(input logic [COUNT_BITS-1:0] value);
    return value[COUNT_BITS-1] ? int'(value) - (1 << COUNT_BITS) : int'(value);
  endfunction

  task automatic write_counts(input string path, input string source, input int cycles);
    integer file;
    file = open_output(path);
    $fdisplay(file, "# serstep self-test counts");
    $fdisplay(file, "# %0s", source);
    $fdisplay(file, "bits %0d", BITS);
    $fdisplay(file, "cycles %0d", cycles);
    result_sel = INDEX_BITS'(MEASUREMENTS);
    #1;
    $fdisplay(file, "status bist_error %0d min_gate_count %0d", result[COUNT_BITS-1], result[COUNT_BITS-2:0]);
    for (int i = 0; i < MEASUREMENTS; i++) begin
      result_sel = INDEX_BITS'(i);
      #1;
      $fdisplay(file, "%0s %0d", name_of(i), signed_count(result));
    end
    $fdisplay(file, "end %0d", MEASUREMENTS);
    $fclose(file);
  endtask

  task automatic write_levels(input string path);
    integer file;
    file = open_output(path);
    $fdisplay(file, "code level_ua");
    for (int c = 0; c < (1 << BITS); c++) begin
      @(negedge clk);
      code = BITS'(c);
      repeat (2) @(negedge clk);
      $fdisplay(file, "%0d %.9f", c, analog.array_current(t_sel, b_sel, trim));
    end
    $fclose(file);
  endtask

  task automatic write_full_scale(input string path);
    integer file;
    file = open_output(path);
    $fdisplay(file, "trim full_scale_ua");
    for (int c = 0; c < 32; c++) $fdisplay(file, "%0d %.6f", c, analog.array_current('1, '1, 5'(c)));
    $fclose(file);
  endtask

  initial begin
    string array_path, selftest_path, counts_path, levels_path, phases_path, full_scale_path, source;
    int trim_code, first, last, one_cycle, clocks, seed, clock_limit;

    if (!$value$plusargs("array=%s", array_path)) begin
      $display("model bench: no +array=FILE");
      $fatal(1);
    end
    analog.load_array(array_path);

    // trim table only
    if ($value$plusargs("full_scale=%s", full_scale_path)) begin
      write_full_scale(full_scale_path);
      $finish;
    end

    if (!$value$plusargs("selftest=%s", selftest_path) || !$value$plusargs("counts=%s", counts_path)) begin
      $display("model bench: no +selftest=FILE or +counts=FILE");
      $fatal(1);
    end
    if ($value$plusargs("noise_seed=%d", seed)) analog.noise_seed = seed;
    analog.load_selftest(selftest_path);
    if ($value$plusargs("trim=%d", trim_code)) trim = 5'(trim_code);
    if (!$value$plusargs("source=%s", source)) source = "model";
    if ($value$plusargs("first=%d", first)) bist_first = INDEX_BITS'(first);
    if ($value$plusargs("last=%d", last)) bist_last = INDEX_BITS'(last);
    if ($value$plusargs("one_cycle=%d", one_cycle)) bist_cycles = 1'(one_cycle);
    if ($value$plusargs("phases=%s", phases_path)) phase_file = $fopen(phases_path, "w");

    // reset, then the whole sequence
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    bist_start = 1'b1;
    repeat (5) @(negedge clk);
    bist_start = 1'b0;
    clocks = 0;
    clock_limit = MEASUREMENTS * production_cycles * 130 + 5000;
    while (!(bist_done && !bist_busy) && clocks < clock_limit) begin
      @(posedge clk);
      clocks++;
    end
    if (clocks >= clock_limit) begin
      $display("model bench: the sequence did not finish in %0d clocks", clock_limit);
      $fatal(1);
    end
    $display("sequence_us = %.1f", clocks * CLOCK_PERIOD_NS * 1e-3);
    write_counts(counts_path, source, bist_cycles ? 1 : production_cycles);
    if (phase_file != 0) $fclose(phase_file);

    // direct sweep of the same model array in normal mode
    if ($value$plusargs("levels=%s", levels_path)) write_levels(levels_path);
    $finish;
  end

endmodule

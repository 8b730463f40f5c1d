`timescale 1ns / 1ps

module serstep_logic_tb #(
    parameter int BITS = 8,
    parameter int CYCLES = (BITS == 8) ? 2 : 16,
    parameter int WARMUP_CLOCKS = (BITS == 8) ? 20 : 60,
    parameter int BIAS_WAIT_CLOCKS = (BITS == 8) ? 0 : 60,
    parameter int EXIT_CLOCKS = (BITS == 8) ? 20 : 60
);

  localparam real CLOCK_PERIOD_NS = 100.0;
  localparam real GATE_US = 4.0;
  localparam int SETTLE_CLOCKS = 10;
  localparam int GATE_CLOCKS = 40;
  localparam int READ_TIMEOUT_CLOCKS = 20;
  localparam int THERMO = (BITS == 8) ? 15 : 31;
  localparam int BINARY = (BITS == 8) ? 4 : 5;
  localparam int SEGMENTS = THERMO + BINARY;
  localparam int MEASUREMENTS = 1 + BINARY + THERMO;
  localparam int FIRST_THERMO = 1 + BINARY;
  localparam int INDEX_BITS = (BITS == 8) ? 5 : 6;
  localparam int COUNT_BITS = (BITS == 8) ? 10 : 13;
  localparam int LONGEST_WAIT = (WARMUP_CLOCKS > BIAS_WAIT_CLOCKS ? WARMUP_CLOCKS : BIAS_WAIT_CLOCKS) + EXIT_CLOCKS;
  localparam int RUN_CLOCK_LIMIT = (BITS == 8) ? 6000 : MEASUREMENTS * CYCLES * 130 + 4 * LONGEST_WAIT + 1000;

  typedef logic [SEGMENTS-1:0] pattern_t;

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

  // sequencer internals
  logic                  gate;
  logic                  gate_seen;
  logic                  count_down;
  logic [COUNT_BITS-1:0] count_now;
  logic [COUNT_BITS-1:0] count_last;

  generate
    if (BITS == 8) begin : version
      serstep_logic dut (
          .clk(clk), .rst_n(rst_n), .bist_first(bist_first), .bist_last(bist_last), .bist_cycles(bist_cycles),
          .code(code), .bist_start(bist_start), .bist_busy(bist_busy), .bist_done(bist_done),
          .bist_error(bist_error), .result_sel(result_sel), .result(result), .t_sel(t_sel), .b_sel(b_sel),
          .tm(tm), .s1(s1), .s2(s2), .be0(be0), .be1(be1), .sten(sten), .cko(cko)
      );
      assign gate = dut.gate;
      assign gate_seen = dut.gate_seen;
      assign count_down = dut.count_down;
      assign count_now = dut.count_now;
      assign count_last = dut.count_last;
    end else begin : version
      serstep10_logic #(
          .CYCLES(CYCLES), .WARMUP_CLOCKS(WARMUP_CLOCKS), .BIAS_WAIT_CLOCKS(BIAS_WAIT_CLOCKS),
          .EXIT_CLOCKS(EXIT_CLOCKS)
      ) dut (
          .clk(clk), .rst_n(rst_n), .bist_first(bist_first), .bist_last(bist_last), .bist_cycles(bist_cycles),
          .code(code), .bist_start(bist_start), .bist_busy(bist_busy), .bist_done(bist_done),
          .bist_error(bist_error), .result_sel(result_sel), .result(result), .t_sel(t_sel), .b_sel(b_sel),
          .tm(tm), .s1(s1), .s2(s2), .be0(be0), .be1(be1), .sten(sten), .cko(cko)
      );
      assign gate = dut.core.gate;
      assign gate_seen = dut.core.gate_seen;
      assign count_down = dut.core.count_down;
      assign count_now = dut.core.count_now;
      assign count_last = dut.core.count_last;
    end
  endgenerate

  always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

  int failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, message);
    end
  endtask

  // behavioural array and ico, currents in LSB

  real segment_t[THERMO];
  real segment_b[BINARY];
  real f0_mhz = 18.0;
  real gain_mhz_per_lsb = 3.75;
  bit  ico_stopped = 1'b0;
  bit  ico_stuck_high = 1'b0;
  real held_lsb = 0.0;

  function automatic real dac_current(input logic [THERMO-1:0] t, input logic [BINARY-1:0] b);
    real sum = 0.0;
    for (int i = 0; i < THERMO; i++) if (t[i]) sum += segment_t[i];
    for (int i = 0; i < BINARY; i++) if (b[i]) sum += segment_b[i];
    return sum;
  endfunction

  function automatic real ico_frequency();
    real f;
    if (!sten || ico_stopped) return 0.0;
    f = f0_mhz + gain_mhz_per_lsb * (s2 ? dac_current(t_sel, b_sel) - held_lsb : 0.0);
    return (f > 0.0) ? f : 0.0;
  endfunction

  always @(negedge s1) held_lsb = dac_current(t_sel, b_sel);

  initial begin
    forever begin
      real f;
      f = ico_frequency();
      if (ico_stuck_high && cko) #10;
      else if (f <= 0.0) #10;
      else begin
        #(500.0 / f);
        cko = ~cko;
      end
    end
  end

  task automatic set_nominal_segments();
    if (BITS == 8) begin
      segment_b = '{1.02, 1.97, 4.05, 7.90};
      segment_t = '{16.1, 15.8, 16.3, 13.2, 16.0, 15.9, 16.2, 15.7,
                    16.4, 16.0, 15.6, 16.1, 15.9, 16.3, 15.8};
    end else begin
      segment_b = '{1.03, 1.96, 4.06, 7.91, 16.12};
      segment_t = '{32.2, 31.7, 32.5, 30.2, 32.0, 31.9, 32.3, 31.6, 32.6, 32.0, 31.5, 32.1, 31.8, 32.4, 31.9, 33.4,
                    32.1, 31.8, 32.2, 31.7, 32.3, 31.9, 32.0, 32.5, 31.6, 34.0, 32.1, 31.8, 32.2, 31.9, 32.7};
    end
  endtask

  // measurement table, written out for each version

  function automatic pattern_t pattern_a(input int index);
    if (index >= 1 && index <= BINARY) return pattern_t'((1 << (index - 1)) - 1);
    return pattern_t'((1 << BINARY) - 1);
  endfunction

  function automatic pattern_t pattern_b(input int index);
    if (index == 0) return pattern_t'((1 << BINARY) - 1);
    if (index <= BINARY) return pattern_t'(1 << (index - 1));
    return pattern_t'(1) << (index - FIRST_THERMO + BINARY);
  endfunction

  function automatic logic [1:0] bias_enable(input int index);
    if (BITS == 8)
      case (index)
        1, 2, 3: return 2'b11;
        4: return 2'b01;
        default: return 2'b00;
      endcase
    else
      case (index)
        1, 2, 3, 4: return 2'b01;
        5: return 2'b10;
        default: return 2'b00;
      endcase
  endfunction

  function automatic pattern_t user_pattern(input logic [BITS-1:0] value);
    logic [THERMO-1:0] t;
    for (int i = 0; i < THERMO; i++) t[i] = ((value >> BINARY) > i);
    return {t, value[BINARY-1:0]};
  endfunction

  function automatic real step_lsb(input int index);
    pattern_t a = pattern_a(index);
    pattern_t b = pattern_b(index);
    return dac_current(b[SEGMENTS-1:BINARY], b[BINARY-1:0]) - dac_current(a[SEGMENTS-1:BINARY], a[BINARY-1:0]);
  endfunction

  // s1 closes with sten, or after a change of bias, for the longer wait before its settle
  function automatic int first_wait(input int index);
    if (bias_enable(index) == 2'b00 || WARMUP_CLOCKS >= BIAS_WAIT_CLOCKS) return WARMUP_CLOCKS;
    return BIAS_WAIT_CLOCKS;
  endfunction

  // sequence monitor, sampled just after every clock edge

  int  run_first = 0;
  int  run_cycles = CYCLES;
  int  cycle_starts = 0;
  int  s1_clocks = 0;
  int  s2_clocks = 0;
  int  gate_clocks = 0;
  int  gate_low_clocks = 0;
  int  clocks_since_step = 0;
  int  clocks_since_sten = 0;
  int  sten_to_first_gate = -1;
  int  clocks_without_sink = 0;
  int  settle_expected = 0;
  int  up_gate_waits[$];
  bit  first_cycle = 0;
  bit  previous_s1 = 0, previous_s2 = 0, previous_gate = 0, previous_tm = 0, previous_sten = 0;
  bit  s1_fell_last_clock = 0;
  bit  s2_rose_last_clock = 0;
  bit  previous_busy = 0;
  bit  previous_done = 0;
  int  exit_clocks = -1;
  int  exits = 0;
  pattern_t previous_pattern = '0;

  always @(posedge clk) begin
    int measurement;
    pattern_t pattern;
    #1;
    pattern = {t_sel, b_sel};
    measurement = run_first + (cycle_starts > 0 ? (cycle_starts - 1) / run_cycles : 0);

    check(!(s1 && s2), "s1 and s2 closed together");
    if ((s1 || s2) && !tm) check(0, "switch closed outside test mode");
    clocks_without_sink = (tm && !s1 && !s2) ? clocks_without_sink + 1 : 0;
    check(clocks_without_sink <= 1, "dac output left without a sink for more than one clock");
    if (sten && !previous_sten) clocks_since_sten = 0;
    else clocks_since_sten++;

    if (s1 && !previous_s1) begin
      cycle_starts++;
      measurement = run_first + (cycle_starts - 1) / run_cycles;
      first_cycle = sten && !previous_sten;
      if (first_cycle) settle_expected = first_wait(measurement) + SETTLE_CLOCKS;
      else if ((cycle_starts - 1) % run_cycles == 0 && bias_enable(measurement) != bias_enable(measurement - 1))
        settle_expected = BIAS_WAIT_CLOCKS + SETTLE_CLOCKS;
      else settle_expected = SETTLE_CLOCKS;
    end
    if (gate && !previous_gate && sten_to_first_gate < 0) sten_to_first_gate = clocks_since_sten;

    if (s2 && !previous_s2) check(s1_fell_last_clock, "s2 did not close one clock after s1 opened");
    if (previous_s1 && !s1 && rst_n) begin
      check(s1_clocks == settle_expected + GATE_CLOCKS,
            $sformatf("s1 closed for %0d clocks, not %0d", s1_clocks, settle_expected + GATE_CLOCKS));
      check(previous_gate && !gate, "s1 did not open with the down gate");
    end
    if (previous_s2 && !s2) check(s1 || !tm, "s2 opened without s1 closing or test mode ending");
    if (previous_gate && !gate && rst_n)
      check(gate_clocks == GATE_CLOCKS, $sformatf("gate open for %0d clocks, not %0d", gate_clocks, GATE_CLOCKS));
    if (gate && !previous_gate && s1)
      check(s1_clocks == settle_expected, $sformatf("down gate opened %0d clocks after s1 closed, not %0d",
                                                    s1_clocks, settle_expected));
    if (gate && !previous_gate && s2) begin
      check(clocks_since_step >= SETTLE_CLOCKS - 1, "up gate opened before the settle");
      up_gate_waits.push_back(gate_low_clocks);
    end
    if (gate && !(s1 || s2)) check(0, "gate open with both switches open");

    // the previous gate must have been read and the count turned round before a gate opens
    if (gate && !previous_gate && !ico_stuck_high) begin
      check(count_now == count_last && !gate_seen, "gate opened before the last count was read");
      check(count_down == s1, "count direction not turned round before the gate");
    end

    if (tm && previous_tm && pattern != previous_pattern) begin
      if (s2 && s2_rose_last_clock) check(pattern == pattern_b(measurement), $sformatf("wrong code B in measurement %0d", measurement));
      else check((!previous_s1 && !previous_s2) || (s1 && !previous_s1), "code changed while a switch was closed");
      clocks_since_step = 0;
    end else clocks_since_step++;

    if (s1) check(pattern == pattern_a(measurement), $sformatf("wrong code A in measurement %0d", measurement));
    if (s1 || s2) check({be1, be0} == bias_enable(measurement), $sformatf("wrong bias in measurement %0d", measurement));

    // exit: sten, tm, s2 and the bias fall and the user code returns on one clock, done follows
    if (previous_tm && !tm) check(!sten, "tm fell with sten high");
    if (previous_sten && !sten) check(previous_tm && !tm, "sten and tm did not fall together");
    if (previous_sten && !sten && bist_busy) begin
      check(!s1 && !s2 && !be0 && !be1, "s2 or a bias enable left on at the exit");
      check(pattern == user_pattern(code), "user code did not return with tm");
      check(!bist_done, "done rose before the exit wait");
      exit_clocks = 0;
      exits++;
    end else if (exit_clocks >= 0) begin
      exit_clocks++;
    end
    if (exit_clocks >= 0 && bist_busy) begin
      check(!tm && !sten && !s1 && !s2 && !be0 && !be1, "analog controls on during the exit wait");
      check(pattern == user_pattern(code), "user code not on the array during the exit wait");
    end
    if (bist_done && !previous_done && previous_busy) begin
      check(exit_clocks == EXIT_CLOCKS, $sformatf("done rose %0d clocks after the exit, not %0d", exit_clocks, EXIT_CLOCKS));
      exit_clocks = -1;
    end
    if (!rst_n) exit_clocks = -1;
    if (tm) check(pattern == pattern_a(measurement) || pattern == pattern_b(measurement) || !bist_busy,
                  "user code on the array in test mode");
    if (previous_busy && !bist_busy && rst_n) check(bist_done && !tm, "busy fell before tm or without done");

    s1_fell_last_clock = previous_s1 && !s1;
    s2_rose_last_clock = s2 && !previous_s2;
    s1_clocks = s1 ? s1_clocks + 1 : 0;
    s2_clocks = s2 ? s2_clocks + 1 : 0;
    gate_clocks = gate ? gate_clocks + 1 : 0;
    gate_low_clocks = gate ? 0 : gate_low_clocks + 1;
    previous_s1 = s1;
    previous_s2 = s2;
    previous_gate = gate;
    previous_tm = tm;
    previous_sten = sten;
    previous_busy = bist_busy;
    previous_done = bist_done;
    previous_pattern = pattern;
  end

  // helpers

  function automatic int signed_result(input logic [COUNT_BITS-1:0] value);
    return value[COUNT_BITS-1] ? int'(value) - (1 << COUNT_BITS) : int'(value);
  endfunction

  int read_values[MEASUREMENTS];
  int saved_values[MEASUREMENTS];

  task automatic read_results();
    for (int i = 0; i < MEASUREMENTS; i++) begin
      result_sel = INDEX_BITS'(i);
      #1;
      read_values[i] = signed_result(result);
    end
  endtask

  task automatic save_results();
    read_results();
    for (int i = 0; i < MEASUREMENTS; i++) saved_values[i] = read_values[i];
  endtask

  function automatic bit results_unchanged();
    for (int i = 0; i < MEASUREMENTS; i++) if (read_values[i] != saved_values[i]) return 1'b0;
    return 1'b1;
  endfunction

  task automatic read_status(output bit error_bit, output int min_count);
    result_sel = INDEX_BITS'(MEASUREMENTS);
    #1;
    error_bit = result[COUNT_BITS-1];
    min_count = int'(result[COUNT_BITS-2:0]);
  endtask

  task automatic start_run(input int first, input int last, input bit one_cycle);
    @(negedge clk);
    bist_first = INDEX_BITS'(first);
    bist_last = INDEX_BITS'(last);
    bist_cycles = one_cycle;
    run_first = first;
    run_cycles = one_cycle ? 1 : CYCLES;
    cycle_starts = 0;
    sten_to_first_gate = -1;
    bist_start = 1'b1;
  endtask

  task automatic wait_done(output int clocks);
    clocks = 0;
    while (!(bist_done && !bist_busy) && clocks < RUN_CLOCK_LIMIT) begin
      @(posedge clk);
      clocks++;
    end
    check(clocks < RUN_CLOCK_LIMIT, "run did not finish");
  endtask

  // one run with every result, status and edge-count check

  task automatic run_and_check(input string name, input int first, input int last, input bit one_cycle,
                               input logic expect_error, input bit hold_start);
    int clocks;
    int cycles = one_cycle ? 1 : CYCLES;
    int tolerance = 2 * cycles;
    real expected;
    real smallest_gate = 1.0e9;
    bit  error_bit;
    int  min_count;
    int  exits_before;

    save_results();
    start_run(first, last, one_cycle);
    repeat (5) @(negedge clk);
    check(bist_busy && !bist_done, {name, ": busy did not rise"});
    if (!hold_start) bist_start = 1'b0;

    // a second start while busy must be ignored
    repeat (30) @(negedge clk);
    if (!hold_start) begin
      check(bist_busy, {name, ": run ended before the second start"});
      bist_start = 1'b1;
      repeat (5) @(negedge clk);
      bist_start = 1'b0;
    end

    exits_before = exits;
    wait_done(clocks);
    check(exits == exits_before + 1, {name, ": no exit seen before done"});
    @(negedge clk);
    check(!tm && !sten && !s1 && !s2 && !be0 && !be1, {name, ": analog controls left on"});
    if (expect_error !== 1'bx)
      check(bist_error == expect_error, $sformatf("%s: bist_error %0b, expected %0b", name, bist_error, expect_error));
    check(cycle_starts == (last - first + 1) * cycles,
          $sformatf("%s: %0d cycles run, expected %0d", name, cycle_starts, (last - first + 1) * cycles));
    check(sten_to_first_gate == first_wait(first) + SETTLE_CLOCKS,
          $sformatf("%s: first gate %0d clocks after sten, expected %0d", name, sten_to_first_gate,
                    first_wait(first) + SETTLE_CLOCKS));

    read_results();
    for (int i = 0; i < MEASUREMENTS; i++) begin
      if (i < first || i > last) begin
        check(read_values[i] == saved_values[i], $sformatf("%s: result %0d outside the range changed", name, i));
      end else if (ico_stopped) begin
        check(read_values[i] == 0, $sformatf("%s: result %0d is %0d with the ICO stopped", name, i, read_values[i]));
      end else if (!ico_stuck_high && expect_error !== 1'b1) begin
        expected = cycles * gain_mhz_per_lsb * step_lsb(i) * GATE_US;
        check(read_values[i] >= expected - tolerance && read_values[i] <= expected + tolerance,
              $sformatf("%s: result %0d is %0d, expected %.1f", name, i, read_values[i], expected));
        smallest_gate = (f0_mhz * GATE_US < smallest_gate) ? f0_mhz * GATE_US : smallest_gate;
        if ((f0_mhz + gain_mhz_per_lsb * step_lsb(i)) * GATE_US < smallest_gate)
          smallest_gate = (f0_mhz + gain_mhz_per_lsb * step_lsb(i)) * GATE_US;
      end
    end

    read_status(error_bit, min_count);
    check(error_bit == bist_error, {name, ": status error bit differs from bist_error"});
    if (ico_stopped) check(min_count == 0, $sformatf("%s: smallest gate count %0d with the ICO stopped", name, min_count));
    else if (expect_error === 1'b0)
      check(min_count >= smallest_gate - 2 && min_count <= smallest_gate + 2,
            $sformatf("%s: smallest gate count %0d, expected %.1f", name, min_count, smallest_gate));
    $display("%s: %0d clocks, bist_error %0b, smallest gate %0d", name, clocks, bist_error, min_count);
  endtask

  // a range the table does not hold ends at once with done and error, and changes nothing
  task automatic check_refused(input string name, input int first, input int last);
    bit error_bit;
    int min_count;
    save_results();
    start_run(first, last, 1'b1);
    repeat (6) @(negedge clk);
    bist_start = 1'b0;
    check(bist_done && bist_error && !bist_busy && !tm && !sten, {name, " not flagged"});
    read_results();
    check(results_unchanged(), {name, " changed a result"});
    read_status(error_bit, min_count);
    check(error_bit && min_count == 0, {name, " status wrong"});
  endtask

  // scenarios

  initial begin
    int t9 = FIRST_THERMO + 9;

    $timeformat(-9, 0, " ns", 10);
    set_nominal_segments();
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // normal-mode decoder
    for (int c = 0; c < (1 << BITS); c++) begin
      code = BITS'(c);
      repeat (2) @(negedge clk);
      check(t_sel == THERMO'((64'd1 << (c >> BINARY)) - 1) && b_sel == BINARY'(c), $sformatf("decoder wrong at code %0d", c));
      check(!tm && !s1 && !s2 && !sten && !be0 && !be1, "analog controls on in normal mode");
    end
    code = BITS'(BITS == 8 ? 200 : 801);

    run_and_check("production", 0, MEASUREMENTS - 1, 1'b0, 1'b0, 1'b0);
    run_and_check("one cycle, thermometer part", FIRST_THERMO, FIRST_THERMO + 4, 1'b1, 1'b0, 1'b0);
    run_and_check("single measurement", FIRST_THERMO + 7, FIRST_THERMO + 7, 1'b1, 1'b0, 1'b0);
    run_and_check("binary part", 0, BINARY, 1'b0, 1'b0, 1'b0);
    check({t_sel, b_sel} == user_pattern(code), "decoder not restored after the run");

    // slow ico, 12 counts in every down gate
    f0_mhz = 3.0;
    run_and_check("slow ico", 0, BINARY, 1'b0, 1'b0, 1'b0);

    // a -3 LSB step brings the up gate down to 3 MHz
    f0_mhz = 14.25;
    segment_t[9] = (BITS == 8) ? 12.0 : 28.0;
    run_and_check("slow up gate", t9 - 1, t9 + 1, 1'b0, 1'b0, 1'b0);
    set_nominal_segments();
    f0_mhz = 18.0;

    // at 2 MHz the read ends after the settle and the up gate has to wait
    f0_mhz = 2.0;
    run_and_check("very slow ico", 0, 1, 1'b0, 1'bx, 1'b0);
    f0_mhz = 18.0;

    // stopped ico
    ico_stopped = 1'b1;
    run_and_check("stopped ico", 0, 1, 1'b1, 1'b1, 1'b0);
    ico_stopped = 1'b0;
    run_and_check("recovery after stopped ico", 0, 1, 1'b1, 1'b0, 1'b0);

    // ico stuck high in a down gate leaves the returned enable high, and the read waits out its time-out
    fork
      run_and_check("ico stuck in a gate", 2, 3, 1'b1, 1'b1, 1'b0);
      begin
        wait (gate === 1'b1);
        repeat (20) @(posedge clk);
        ico_stuck_high = 1'b1;
        up_gate_waits.delete();
        wait (s2 === 1'b1 && gate === 1'b1);
        @(posedge clk);
        #2;
        check(bist_error, "read time-out did not set bist_error");
        check(up_gate_waits.size() == 1 && up_gate_waits[0] == READ_TIMEOUT_CLOCKS + 1,
              $sformatf("up gate opened %0d clocks after the down gate, not %0d",
                        up_gate_waits.size() ? up_gate_waits[0] : -1, READ_TIMEOUT_CLOCKS + 1));
      end
    join
    ico_stuck_high = 1'b0;
    run_and_check("recovery after stuck ico", 2, 3, 1'b1, 1'b0, 1'b0);

    // start held high runs once, and done and results hold
    run_and_check("start held high", 0, 2, 1'b1, 1'b0, 1'b1);
    save_results();
    for (int i = 0; i < 600; i++) begin
      @(negedge clk);
      check(!bist_busy && bist_done && !tm && !sten, "a held start restarted the test");
    end
    read_results();
    check(results_unchanged(), "results changed while start was held");
    bist_start = 1'b0;
    repeat (5) @(negedge clk);
    check(bist_done, "done fell when start was released");
    run_and_check("start after release", 0, 0, 1'b1, 1'b0, 1'b0);

    // ranges outside the table
    check_refused("empty range", 7, 3);
    check_refused("range past the table", MEASUREMENTS - 2, MEASUREMENTS);

    // a start held high through reset must wait for its next rising edge
    bist_start = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    for (int i = 0; i < 100; i++) begin
      @(negedge clk);
      check(!bist_busy && !bist_done && !tm, "a start held through reset started the test");
    end
    bist_start = 1'b0;
    run_and_check("start after reset", 4, 5, 1'b1, 1'b0, 1'b0);

    // the user code follows its pin during the exit wait
    fork
      run_and_check("code change during the exit", MEASUREMENTS - 2, MEASUREMENTS - 1, 1'b1, 1'b0, 1'b0);
      begin
        int waited = 0;
        while (!(bist_busy === 1'b1 && tm === 1'b0) && waited < RUN_CLOCK_LIMIT) begin
          @(posedge clk);
          waited++;
        end
        check(waited < RUN_CLOCK_LIMIT, "no exit wait seen");
        for (int i = 0; i < 12; i++) begin
          @(negedge clk);
          code = BITS'(37 * i + 11);
        end
      end
    join
    check({t_sel, b_sel} == user_pattern(code), "decoder not restored after a code change in the exit");

    // every change of bias, and the results above index 31 that need the wider ports
    if (BITS != 8) begin
      run_and_check("bias changes", 0, FIRST_THERMO + 1, 1'b0, 1'b0, 1'b0);
      run_and_check("start with the bias on", 1, 2, 1'b1, 1'b0, 1'b0);
      run_and_check("start on the last binary bit", BINARY, FIRST_THERMO, 1'b1, 1'b0, 1'b0);
      run_and_check("top of the table", 32, MEASUREMENTS - 1, 1'b0, 1'b0, 1'b0);
      run_and_check("last measurement alone", MEASUREMENTS - 1, MEASUREMENTS - 1, 1'b1, 1'b0, 1'b0);
    end

    // reset in mid-sequence drops every analog control at once, and the code returns three clocks after release
    code = '1;
    start_run(1, 3, 1'b1);
    repeat (5) @(negedge clk);
    bist_start = 1'b0;
    for (int i = 0; i < RUN_CLOCK_LIMIT && !(s2 === 1'b1 && be0 === 1'b1 && gate === 1'b1); i++) @(negedge clk);
    check(s2 && be0 && gate, "no up gate with the bias on before the reset");
    repeat (7) @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(!tm && !sten && !s1 && !s2 && !be0 && !be1 && !bist_busy && !bist_done, "reset left a control on");
    check(t_sel == '0 && b_sel == '0, "reset left a segment on");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    check(t_sel == '0 && b_sel == '0, "code returned before the reset synchroniser released");
    @(posedge clk);
    #1;
    check(t_sel == '1 && b_sel == '1, "code did not return on the third clock after reset");
    check(!tm && !sten && !bist_busy && !bist_done, "test mode after reset");
    run_and_check("start after a reset in mid-sequence", 0, 1, 1'b1, 1'b0, 1'b0);

    // selects above the status register read zero
    for (int i = MEASUREMENTS + 1; i < (1 << INDEX_BITS); i++) begin
      result_sel = INDEX_BITS'(i);
      #1;
      check(result == '0, $sformatf("result_sel %0d does not read zero", i));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

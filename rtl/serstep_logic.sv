`timescale 1ns / 1ps

module serstep_logic #(
    parameter int THERMO_SEGMENTS = 15,
    parameter int BINARY_SEGMENTS = 4,
    parameter int CYCLES = 2,
    parameter int COUNT_BITS = 10,
    parameter int WARMUP_CLOCKS = 20,
    parameter int BIAS_WAIT_CLOCKS = 0,
    parameter int SETTLE_CLOCKS = 10,
    parameter int GATE_CLOCKS = 40,
    parameter int EXIT_CLOCKS = 20,
    parameter int READ_TIMEOUT_CLOCKS = 20,
    parameter int MIN_GATE_COUNT = 8,
    parameter int BIAS0_UNITS = 8,
    parameter int BIAS1_UNITS = 4,
    localparam int CODE_BITS = BINARY_SEGMENTS + $clog2(THERMO_SEGMENTS + 1),
    localparam int MEASUREMENTS = 1 + BINARY_SEGMENTS + THERMO_SEGMENTS,
    localparam int INDEX_BITS = $clog2(MEASUREMENTS + 1)
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic [INDEX_BITS-1:0]      bist_first,
    input  logic [INDEX_BITS-1:0]      bist_last,
    input  logic                       bist_cycles,
    input  logic [CODE_BITS-1:0]       code,
    input  logic                       bist_start,
    output logic                       bist_busy,
    output logic                       bist_done,
    output logic                       bist_error,
    input  logic [INDEX_BITS-1:0]      result_sel,
    output logic [COUNT_BITS-1:0]      result,
    output logic [THERMO_SEGMENTS-1:0] t_sel,
    output logic [BINARY_SEGMENTS-1:0] b_sel,
    output logic                       tm,
    output logic                       s1,
    output logic                       s2,
    output logic                       be0,
    output logic                       be1,
    output logic                       sten,
    input  logic                       cko
);

  function automatic int max_of(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  localparam int THERMO = THERMO_SEGMENTS;
  localparam int BINARY = BINARY_SEGMENTS;
  localparam int STATUS_SELECT = MEASUREMENTS;
  localparam int BASE_UNITS = (1 << BINARY) - 1;

  // the timer is sized from its longest load, so a long wait can never wrap
  localparam int FIRST_WAIT_CLOCKS = max_of(WARMUP_CLOCKS, BIAS_WAIT_CLOCKS);
  localparam int LONGEST_WAIT = max_of(max_of(FIRST_WAIT_CLOCKS, SETTLE_CLOCKS + BIAS_WAIT_CLOCKS),
                                       max_of(GATE_CLOCKS, EXIT_CLOCKS));
  localparam int TIMER_BITS = max_of(1, $clog2(LONGEST_WAIT));
  localparam int READ_TIMER_BITS = max_of(1, $clog2(READ_TIMEOUT_CLOCKS));
  localparam int CYCLE_BITS = max_of(1, $clog2(CYCLES));

  typedef logic [TIMER_BITS-1:0] timer_t;
  typedef logic [INDEX_BITS-1:0] index_t;
  typedef logic [THERMO+BINARY-1:0] pattern_t;

  typedef enum logic [3:0] {
    ST_IDLE,
    ST_WARMUP,
    ST_NEXT,
    ST_SETTLE_A,
    ST_GATE_DOWN,
    ST_CLOSE_S2,
    ST_STEP_CODE,
    ST_SETTLE_B,
    ST_GATE_UP,
    ST_READ_LAST,
    ST_EXIT
  } state_t;

  // measurement table: base, then bit k from code 2^k - 1 to 2^k, then each thermometer segment alone

  function automatic pattern_t pattern_a(input index_t index);
    pattern_a = pattern_t'(BASE_UNITS);
    for (int k = 0; k < BINARY; k++)
      if (index == index_t'(k + 1)) pattern_a = pattern_t'((1 << k) - 1);
  endfunction

  function automatic pattern_t pattern_b(input index_t index);
    pattern_b = {THERMO'(1) << (index - index_t'(BINARY + 1)), BINARY'(0)};
    if (index == 0) pattern_b = pattern_t'(BASE_UNITS);
    for (int k = 0; k < BINARY; k++)
      if (index == index_t'(k + 1)) pattern_b = pattern_t'(1 << k);
  endfunction

  // the least bias that brings m1 up to the baseline's current, or all of it
  function automatic logic [1:0] bias_for(input int units);
    if (units >= BASE_UNITS) return 2'b00;
    if (units + BIAS1_UNITS >= BASE_UNITS) return 2'b10;
    if (units + BIAS0_UNITS >= BASE_UNITS) return 2'b01;
    return 2'b11;
  endfunction

  function automatic logic [1:0] bias_enable(input index_t index);
    bias_enable = 2'b00;
    for (int k = 0; k < BINARY; k++)
      if (index == index_t'(k + 1)) bias_enable = bias_for((1 << k) - 1);
  endfunction

  function automatic logic [THERMO-1:0] thermometer(input logic [CODE_BITS-BINARY-1:0] msbs);
    for (int i = 0; i < THERMO; i++) thermometer[i] = (msbs > i);
  endfunction

  function automatic pattern_t user_pattern(input logic [CODE_BITS-1:0] value);
    return {thermometer(value[CODE_BITS-1:BINARY]), value[BINARY-1:0]};
  endfunction

  // reset and start synchronisers

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  logic [2:0] start_sync;
  logic       start_edge;

  // reset to ones to avoid taking a start held high through reset as an edge
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) start_sync <= 3'b111;
    else start_sync <= {start_sync[1:0], bist_start};
  end

  assign start_edge = start_sync[1] & ~start_sync[2];

  // counter in the cko domain

  logic                  gate;
  logic                  count_down;
  logic                  counter_clear;
  logic                  gate_seen;
  logic [COUNT_BITS-1:0] count_now;

  serstep_counter #(.WIDTH(COUNT_BITS)) counter (
      .cko       (cko),
      .clear     (counter_clear),
      .gate      (gate),
      .count_down(count_down),
      .gate_seen (gate_seen),
      .count     (count_now)
  );

  logic [1:0] returned_sync;
  logic       gate_returned;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) returned_sync <= 2'b00;
    else returned_sync <= {returned_sync[0], gate_seen};
  end

  assign gate_returned = returned_sync[1];

  // sequencer

  state_t                 state;
  timer_t                 timer;
  logic [READ_TIMER_BITS-1:0] read_timer;
  logic                   read_pending;
  index_t                 index;
  index_t                 last_index;
  logic                   single_cycle;
  logic [CYCLE_BITS-1:0]  cycle;
  logic [COUNT_BITS-1:0]  count_last;
  logic [COUNT_BITS-1:0]  gate_count;
  logic [COUNT_BITS-2:0]  gate_count_clipped;
  logic [COUNT_BITS-2:0]  min_count;
  logic                   first_gate;
  logic                   range_valid;
  logic                   more_cycles;
  logic [COUNT_BITS-1:0]  results[MEASUREMENTS];

  assign gate_count = count_down ? count_last - count_now : count_now - count_last;
  assign gate_count_clipped = gate_count[COUNT_BITS-1] ? '1 : gate_count[COUNT_BITS-2:0];
  assign more_cycles = !single_cycle && cycle != CYCLE_BITS'(CYCLES - 1);
  assign range_valid = (bist_first <= bist_last) && (bist_last < MEASUREMENTS);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= ST_IDLE;
      timer <= '0;
      read_timer <= '0;
      read_pending <= 1'b0;
      index <= '0;
      last_index <= '0;
      single_cycle <= 1'b0;
      cycle <= '0;
      count_last <= '0;
      min_count <= '0;
      first_gate <= 1'b1;
      gate <= 1'b0;
      count_down <= 1'b1;
      counter_clear <= 1'b1;
      bist_busy <= 1'b0;
      bist_done <= 1'b0;
      bist_error <= 1'b0;
      t_sel <= '0;
      b_sel <= '0;
      tm <= 1'b0;
      s1 <= 1'b0;
      s2 <= 1'b0;
      be0 <= 1'b0;
      be1 <= 1'b0;
      sten <= 1'b0;
      for (int i = 0; i < MEASUREMENTS; i++) results[i] <= '0;
    end else begin

      // gate read, after the returned enable is seen low
      if (read_pending) begin
        if (!gate_returned || read_timer == READ_TIMEOUT_CLOCKS - 1) begin
          read_pending <= 1'b0;
          count_last <= count_now;
          count_down <= ~count_down;
          first_gate <= 1'b0;
          if (first_gate || gate_count_clipped < min_count) min_count <= gate_count_clipped;
          if (gate_returned || gate_count < COUNT_BITS'(MIN_GATE_COUNT)) bist_error <= 1'b1;
        end
        read_timer <= read_timer + 1'b1;
      end else begin
        read_timer <= '0;
      end

      if (timer != 0) timer <= timer - 1'b1;

      case (state)
        ST_IDLE: begin
          {t_sel, b_sel} <= user_pattern(code);
          if (start_edge) begin
            bist_done <= 1'b0;
            bist_error <= 1'b0;
            min_count <= '0;
            first_gate <= 1'b1;
            if (range_valid) begin
              index <= bist_first;
              last_index <= bist_last;
              single_cycle <= bist_cycles;
              bist_busy <= 1'b1;
              tm <= 1'b1;
              sten <= 1'b1;
              s1 <= 1'b1;
              {t_sel, b_sel} <= pattern_a(bist_first);
              {be1, be0} <= bias_enable(bist_first);
              timer <= timer_t'((bias_enable(bist_first) != 2'b00 ? FIRST_WAIT_CLOCKS : WARMUP_CLOCKS) - 1);
              state <= ST_WARMUP;
            end else begin
              bist_done <= 1'b1;
              bist_error <= 1'b1;
            end
          end
        end

        ST_WARMUP: begin
          if (timer == 0) begin
            counter_clear <= 1'b0;
            count_last <= '0;
            count_down <= 1'b1;
            cycle <= '0;
            s1 <= 1'b1;
            timer <= timer_t'(SETTLE_CLOCKS - 1);
            state <= ST_SETTLE_A;
          end
        end

        // a change of the bias sources kicks vbp and vbc, so the settle waits for their recovery as well
        ST_NEXT: begin
          counter_clear <= 1'b0;
          {t_sel, b_sel} <= pattern_a(index);
          {be1, be0} <= bias_enable(index);
          s1 <= 1'b1;
          s2 <= 1'b0;
          if (bias_enable(index) != {be1, be0}) timer <= timer_t'(SETTLE_CLOCKS + BIAS_WAIT_CLOCKS - 1);
          else timer <= timer_t'(SETTLE_CLOCKS - 1);
          state <= ST_SETTLE_A;
        end

        ST_SETTLE_A: begin
          if (timer == 0) begin
            gate <= 1'b1;
            timer <= timer_t'(GATE_CLOCKS - 1);
            state <= ST_GATE_DOWN;
          end
        end

        ST_GATE_DOWN: begin
          if (timer == 0) begin
            gate <= 1'b0;
            s1 <= 1'b0;
            read_pending <= 1'b1;
            state <= ST_CLOSE_S2;
          end
        end

        ST_CLOSE_S2: begin
          s2 <= 1'b1;
          state <= ST_STEP_CODE;
        end

        ST_STEP_CODE: begin
          {t_sel, b_sel} <= pattern_b(index);
          timer <= timer_t'(SETTLE_CLOCKS - 1);
          state <= ST_SETTLE_B;
        end

        // the up gate waits for the down gate's read, which a slow ICO can delay past the settle
        ST_SETTLE_B: begin
          if (timer == 0 && !read_pending) begin
            gate <= 1'b1;
            timer <= timer_t'(GATE_CLOCKS - 1);
            state <= ST_GATE_UP;
          end
        end

        // s2 stays closed until s1 closes again, so the dac output is never left without a sink
        ST_GATE_UP: begin
          if (timer == 0) begin
            gate <= 1'b0;
            read_pending <= 1'b1;
            state <= ST_READ_LAST;
          end
        end

        ST_READ_LAST: begin
          if (!read_pending) begin
            if (more_cycles) begin
              cycle <= cycle + 1'b1;
              {t_sel, b_sel} <= pattern_a(index);
              s1 <= 1'b1;
              s2 <= 1'b0;
              timer <= timer_t'(SETTLE_CLOCKS - 1);
              state <= ST_SETTLE_A;
            end else begin
              results[index] <= count_last;
              counter_clear <= 1'b1;
              count_last <= '0;
              count_down <= 1'b1;
              cycle <= '0;
              // the bias sources turn off and the user code returns on one clock, so the
              // output stage never has to sink the array's current through iin
              if (index == last_index) begin
                sten <= 1'b0;
                tm <= 1'b0;
                s2 <= 1'b0;
                {be1, be0} <= 2'b00;
                {t_sel, b_sel} <= user_pattern(code);
                timer <= timer_t'(EXIT_CLOCKS - 1);
                state <= ST_EXIT;
              end else begin
                index <= index + 1'b1;
                state <= ST_NEXT;
              end
            end
          end
        end

        // done waits for vbp and vbc to recover from the bias sources turning off
        ST_EXIT: begin
          {t_sel, b_sel} <= user_pattern(code);
          if (timer == 0) begin
            bist_busy <= 1'b0;
            bist_done <= 1'b1;
            state <= ST_IDLE;
          end
        end

        default: state <= ST_IDLE;
      endcase
    end
  end

  // result and status read-out

  always_comb begin
    if (result_sel < MEASUREMENTS) result = results[result_sel];
    else if (result_sel == STATUS_SELECT) result = {bist_error, min_count};
    else result = '0;
  end

endmodule
